import numpy as np
import pytest

from becsar.linearity import clipped, endpoint_deviation, ideal_code

LSB = 2.4 / 1024
LEVELS = np.array([-1.05, -0.75, -0.45, -0.15, 0.15, 0.45, 0.75, 1.05])


def test_ideal_code_known_points():
    assert ideal_code(0.0) == 512
    assert ideal_code(-0.5 * LSB) == 511
    assert ideal_code(0.5 * LSB) == 512
    assert ideal_code(-1.05) == 64
    assert ideal_code(1.05) == 960
    assert ideal_code(100 * LSB + 1e-4) == 612
    assert ideal_code(-100 * LSB + 1e-4) == 412


def test_ideal_code_clips_and_scales():
    assert list(ideal_code([-1.3, 1.2, 1.3])) == [0, 1023, 1023]
    assert ideal_code(0.3, vref=0.6) == 512 + 256
    assert ideal_code(0.3) == 512 + 128


def test_ideal_code_rejects_bad_input():
    with pytest.raises(ValueError, match="finite"):
        ideal_code([0.1, np.nan])
    with pytest.raises(ValueError, match="vref"):
        ideal_code(0.1, vref=0.0)


def test_ideal_transfer_gives_zero():
    # Inputs in the middle of their codes make the ideal codes exactly linear.
    inputs = (np.arange(8) * 100 - 350 + 0.5) * LSB
    assert endpoint_deviation(inputs, ideal_code(inputs)) == 0.0


def test_gain_and_offset_error_give_zero():
    inputs = np.linspace(-1.0, 1.0, 9)
    assert endpoint_deviation(inputs, 3 + 0.9 * inputs / LSB) == pytest.approx(0.0, abs=1e-9)


def test_ideal_codes_at_the_dc_levels():
    # The levels are 128 LSB apart, so their ideal codes lie on the line.
    assert endpoint_deviation(LEVELS, ideal_code(LEVELS)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("position", [1, 6])
@pytest.mark.parametrize("sign", [1, -1])
def test_code_off_by_two(position, sign):
    codes = ideal_code(LEVELS)
    codes[position] += 2 * sign
    assert endpoint_deviation(LEVELS, codes) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(2.0, 0.5), (0.5, 2.0)])
def test_largest_deviation_picked(first, last):
    inputs = np.arange(6.0)
    codes = 10 * inputs
    codes[1] += first
    codes[4] -= last
    assert endpoint_deviation(inputs, codes) == pytest.approx(2.0)


def test_swapped_input_sign():
    inputs = np.linspace(-1.0, 1.0, 7)
    codes = 100 * inputs
    codes[2] += 1.5
    forward = endpoint_deviation(inputs, codes)
    assert forward == pytest.approx(1.5)
    assert endpoint_deviation(-inputs, codes) == pytest.approx(forward)


def test_unsorted_inputs():
    inputs = np.linspace(-1.0, 1.0, 7)
    codes = 100 * inputs
    codes[3] -= 1.25
    order = np.random.default_rng(3).permutation(7)
    assert endpoint_deviation(inputs[order], codes[order]) == pytest.approx(1.25)


@pytest.mark.parametrize("inputs, codes, message", [
    ([0.0, 1.0], [0, 1], "at least 3"),
    ([0.0, 1.0, 2.0], [0, 1], "against"),
    ([0.0, np.inf, 2.0], [0, 1, 2], "finite"),
    ([0.0, 1.0, 2.0], [0, np.nan, 2], "finite"),
    ([1.0, 1.0, 1.0], [0, 1, 2], "same input"),
    ([[0.0, 1.0, 2.0]], [[0, 1, 2]], "one-dimensional"),
])
def test_bad_inputs_raise(inputs, codes, message):
    with pytest.raises(ValueError, match=message):
        endpoint_deviation(inputs, codes)


def test_clipped_counts_both_ends_and_nothing_inside():
    assert clipped([0, 1, 512, 1022, 1023]) == 2
    assert clipped([1023, 5, 0]) == 2
    assert clipped([1, 1022]) == 0
