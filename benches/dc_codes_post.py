import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import linearity, runlog  # noqa: E402

LEVELS_V = [-1.05, -0.75, -0.45, -0.15, 0.15, 0.45, 0.75, 1.05]
NEAR_FULL_SCALE_V = [1.15, -1.15]

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
count = len(LEVELS_V) + len(NEAR_FULL_SCALE_V)
codes = runlog.converter_codes(log, count)

levels = LEVELS_V + NEAR_FULL_SCALE_V
ideal = [linearity.ideal_code(level) for level in levels]
for level, code, expected in zip(levels, codes, ideal):
    print(f"# {level:+.2f} V: code {code:.0f}, ideal {expected}")

dc_codes, full_scale_codes = codes[: len(LEVELS_V)], codes[len(LEVELS_V):]
dc_ideal, full_scale_ideal = ideal[: len(LEVELS_V)], ideal[len(LEVELS_V):]
full_scale_error = max(abs(code - expected) for code, expected in zip(full_scale_codes, full_scale_ideal))
print(f"max_dev_lsb = {linearity.endpoint_deviation(LEVELS_V, dc_codes):.3f}")
print(f"full_scale_clipped = {linearity.clipped(full_scale_codes)}")
print(f"full_scale_error_lsb = {full_scale_error:.0f}")
print(f"span_error_lsb = {(dc_codes[-1] - dc_codes[0]) - (dc_ideal[-1] - dc_ideal[0]):.0f}")
print(f"midscale_error_lsb = {(dc_codes[3] + dc_codes[4]) / 2 - 512:.1f}")
