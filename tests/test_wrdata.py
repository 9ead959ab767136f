import shutil
import subprocess

import numpy as np
import pytest

from becsar import wrdata

TABLE = """\
 0.00000000e+00  1.00000000e+00  0.00000000e+00 -2.50000000e-01
 1.00000000e-09  1.50000000e+00  1.00000000e-09 -5.00000000e-01

 2.00000000e-09  2.00000000e+00  2.00000000e-09 -7.50000000e-01
"""


def test_reads_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(TABLE)
    found = wrdata.read(path, ["a", "b"])
    assert list(found) == ["time", "a", "b"]
    np.testing.assert_array_equal(found["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(found["a"], [1.0, 1.5, 2.0])
    np.testing.assert_array_equal(found["b"], [-0.25, -0.5, -0.75])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no simulation output"):
        wrdata.read(tmp_path / "absent.txt", ["a"])


def test_empty_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("\n\n")
    with pytest.raises(ValueError, match="no rows"):
        wrdata.read(path, ["a"])


def test_garbled_line(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(TABLE.replace("1.50000000e+00", "1.5000#000e+00"))
    with pytest.raises(ValueError, match=r"out\.txt:2: not a row of numbers"):
        wrdata.read(path, ["a", "b"])


@pytest.mark.parametrize("columns", [["a"], ["a", "b", "c"]])
def test_wrong_column_count(tmp_path, columns):
    path = tmp_path / "out.txt"
    path.write_text(TABLE)
    with pytest.raises(ValueError, match="4 columns, expected"):
        wrdata.read(path, columns)


def test_truncated_row(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(TABLE + " 3.00000000e-09  2.5\n")
    with pytest.raises(ValueError, match="out.txt:5: 2 columns, expected 4"):
        wrdata.read(path, ["a", "b"])


def test_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "ramp.sp").write_text("""ramp for the wrdata reader
va a 0 pwl(0 0 10n 1)
vb b 0 -0.5
ra a 0 1k
rb b 0 1k
.control
set num_threads=1
tran 1n 10n
wrdata ramp.txt v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=60)
    found = wrdata.read(tmp_path / "ramp.txt", ["a", "b"])
    assert found["time"][-1] == pytest.approx(10e-9)
    np.testing.assert_allclose(found["a"], found["time"] / 10e-9, atol=1e-9)
    np.testing.assert_allclose(found["b"], -0.5)
