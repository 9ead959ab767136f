import pytest

from becsar import params

IDEAL = "model/ideal.params"


def test_ideal_file_reads_binary_steps():
    values = params.read(IDEAL)
    steps = values["step_p_v"]
    assert steps[0] == pytest.approx(0.6)
    assert steps[-1] == pytest.approx(1.2 / 512)
    assert all(big == pytest.approx(2 * small) for big, small in zip(steps, steps[1:]))


def test_write_then_read_keeps_values(tmp_path):
    values = params.read(IDEAL)
    values["cmp_offset_v"] = [-1e-3, 2e-3]
    params.write(tmp_path / "copy.params", values, "copy")
    assert params.read(tmp_path / "copy.params") == values


@pytest.mark.parametrize("old, new, message", [
    ("step_p_v 9 0.6", "step_p_v 8 0.6", "says 8"),
    ("vref_v 1 1.2", "vref_v 1 nan", "not a number"),
    ("vref_v 1 1.2", "vref_v 1 x", "not a number"),
    ("rs_ohm 1 50\n", "", "lack rs_ohm"),
    ("level_v 2 0 1.2", "level_v 2 1.2 0", "rise strictly"),
    ("cmp_noise_v 2 0 0", "cmp_noise_v 1 0", "one value for each"),
    ("temp_c 1 27", "temp_c 1 27\ntemp_c 1 27", "given twice"),
    ("temp_c 1 27", "temp_k 1 300", "unknown parameter"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    text = open(IDEAL).read()
    assert old in text
    path = tmp_path / "bad.params"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        params.read(path)


def test_interpolate_between_and_beyond():
    grid, table = [0.0, 0.1, 0.3], [1.0, 3.0, 2.0]
    assert params.interpolate(grid, table, 0.05) == pytest.approx(2.0)
    assert params.interpolate(grid, table, 0.2) == pytest.approx(2.5)
    assert params.interpolate(grid, table, -1) == 1.0
    assert params.interpolate(grid, table, 1) == 2.0
