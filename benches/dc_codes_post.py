import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import linearity, runlog  # noqa: E402

LEVELS_V = [-1.05, -0.75, -0.45, -0.15, 0.15, 0.45, 0.75, 1.05]

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
codes = runlog.indexed(log, "code", len(LEVELS_V))
strobes = runlog.indexed(log, "valid", len(LEVELS_V))
if min(strobes) < 1:
    sys.exit(f"valid was low when code {strobes.index(min(strobes))} was read")

ideal = [linearity.ideal_code(level) for level in LEVELS_V]
for level, code, expected in zip(LEVELS_V, codes, ideal):
    print(f"# {level:+.2f} V: code {code:.0f}, ideal {expected}")

print(f"max_dev_lsb = {linearity.endpoint_deviation(LEVELS_V, codes):.3f}")
print(f"span_error_lsb = {(codes[-1] - codes[0]) - (ideal[-1] - ideal[0]):.0f}")
print(f"midscale_error_lsb = {(codes[3] + codes[4]) / 2 - 512:.1f}")
