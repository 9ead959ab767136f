import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_committed_stimulus_is_the_generator_output(tmp_path):
    output = tmp_path / "stimulus.inc"
    subprocess.run([sys.executable, str(BENCHES / "model_array_stimulus.py"), str(output)], check=True)
    assert output.read_text() == (BENCHES / "model_array_stimulus.inc").read_text()


def test_each_side_steps_alone_before_both_step():
    text = (BENCHES / "model_array_stimulus.inc").read_text()
    # The p side's MSB rises at 2440 ns and the n side's at 2640 ns, one conversion later.
    assert "vdp8 dp8_source 0 pwl(0n 0 2440n 0 2440.1n {vdd}" in text
    assert "vdn8 dn8_source 0 pwl(0n 0 2640n 0 2640.1n {vdd}" in text
