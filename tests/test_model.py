import math

import pytest

from becsar import model

LSB_V = 1.2 / 512


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def ideal_code(level):
    return min(1023, max(0, math.floor(level / LSB_V) + 512))


def test_ideal_model_codes_follow_the_transfer(binary, tmp_path):
    # Mid-code inputs, and both ends beyond full scale, in an order with large jumps.
    levels = [(code - 511.5) * LSB_V for code in (0, 1023, 1, 512, 511, 700, 300)] + [1.3, -1.3]
    codes = model.dc_codes(binary, "model/ideal.params", levels, tmp_path)
    assert list(codes) == [ideal_code(level) for level in levels]


def test_ideal_model_sine_is_quantisation_limited(binary, tmp_path):
    # An ideal 10-bit quantiser at -1 dBFS gives 61.96 - 1 dB; kT/C of 1.4 pF costs little.
    result = model.sine_figures(binary, "model/ideal.params", tmp_path, seed=1)
    assert result.signal_bin == model.SIGNAL_BIN
    assert result.sndr_db == pytest.approx(60.96, abs=0.3)


def test_offset_moves_codes_by_its_sign(binary, tmp_path):
    text = open("model/ideal.params").read().replace("cmp_offset_v 2 0 0", "cmp_offset_v 2 0.0117 0.0117")
    shifted = tmp_path / "offset.params"
    shifted.write_text(text)
    level = 0.5 * LSB_V
    codes = model.dc_codes(binary, shifted, [level], tmp_path)
    # A threshold 5 LSB above zero reads an input half an LSB above zero 5 codes low.
    assert codes[0] == ideal_code(level) - 5


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(model.ModelError):
        model.dc_codes(binary, tmp_path / "absent.params", [0.0], tmp_path)
