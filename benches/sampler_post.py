import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from becsar import spectrum, wrdata

RECORD_LENGTH = 64

try:
    held = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "held.txt", ["held"])["held"]
    if held.size != RECORD_LENGTH:
        raise ValueError(f"held.txt holds {held.size} samples, expected {RECORD_LENGTH}")
    result = spectrum.coherent(held)
except (KeyError, OSError, ValueError) as error:
    sys.exit(f"sampler_post: {error}")

print(f"sndr_db = {result.sndr_db:.2f}")
print(f"sfdr_db = {result.sfdr_db:.2f}")
