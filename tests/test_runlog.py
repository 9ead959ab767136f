import pytest

from becsar import runlog


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_values_come_back_in_index_order(tmp_path):
    path = write(tmp_path, "code_1 = 700\nnoise\ncode_0 = 12\ncode_read = 5\n  code_2 = 1023  \n")
    assert runlog.indexed(path, "code", 3) == [12.0, 700.0, 1023.0]


def test_other_names_are_not_taken(tmp_path):
    path = write(tmp_path, "valid_0 = 1\nvalid_1 = 0\ncode_0 = 3\ncode_1 = 4\n")
    assert runlog.indexed(path, "valid", 2) == [1.0, 0.0]


def test_missing_index_fails(tmp_path):
    path = write(tmp_path, "code_0 = 1\ncode_2 = 3\n")
    with pytest.raises(ValueError, match="code_1 is missing"):
        runlog.indexed(path, "code", 3)


def test_repeated_index_fails(tmp_path):
    path = write(tmp_path, "code_0 = 1\ncode_0 = 2\n")
    with pytest.raises(ValueError, match="twice"):
        runlog.indexed(path, "code", 1)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "code_0 = 1\ncode_1 = nan?\n")
    with pytest.raises(ValueError, match="not a number"):
        runlog.indexed(path, "code", 2)


def test_value_that_is_not_finite_fails(tmp_path):
    path = write(tmp_path, "code_0 = nan\n")
    with pytest.raises(ValueError, match="not finite"):
        runlog.indexed(path, "code", 1)


def test_index_beyond_count_fails(tmp_path):
    path = write(tmp_path, "code_0 = 1\ncode_1 = 2\ncode_2 = 3\n")
    with pytest.raises(ValueError, match="beyond"):
        runlog.indexed(path, "code", 2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runlog.indexed(tmp_path / "absent.log", "code", 1)


def test_converter_codes_need_valid_beside_each(tmp_path):
    path = write(tmp_path, "code_0 = 64\nvalid_0 = 1\ncode_1 = 960\nvalid_1 = 1\n")
    assert runlog.converter_codes(path, 2) == [64.0, 960.0]


def test_code_read_while_valid_low_fails_in_either_position(tmp_path):
    for first, second in ((0, 1), (1, 0)):
        path = write(tmp_path, f"code_0 = 64\nvalid_0 = {first}\ncode_1 = 960\nvalid_1 = {second}\n")
        with pytest.raises(ValueError, match=f"code_{first}"):
            runlog.converter_codes(path, 2)
