import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import linearity, runlog, spectrum  # noqa: E402

SAMPLES = 64
SIGNAL_BIN = 31

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
codes = runlog.converter_codes(log, SAMPLES)
if linearity.clipped(codes):
    print(f"# the record clips: codes span {min(codes):.0f} to {max(codes):.0f}")

result = spectrum.coherent(codes, signal_bin=SIGNAL_BIN)
print(f"sndr_db = {result.sndr_db:.2f}")
print(f"sfdr_db = {result.sfdr_db:.2f}")
print(f"enob = {result.enob:.2f}")
