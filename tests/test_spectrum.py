import numpy as np
import pytest

from becsar import spectrum
from becsar.linearity import ideal_code


def tone(size, bin_number, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(size) / size + phase)


def test_pure_tone():
    result = spectrum.coherent(tone(4096, 101))
    assert result.signal_bin == 101
    assert result.sndr_db > 250


@pytest.mark.parametrize("low, high", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_picks_the_larger_spur(low, high):
    record = tone(4096, 101) + tone(4096, 202, low, 0.3) + tone(4096, 303, high, 1.1)
    result = spectrum.coherent(record)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.1)
    expected_sndr = 10 * np.log10(1 / (low ** 2 + high ** 2))
    assert result.sndr_db == pytest.approx(expected_sndr, abs=0.01)


def test_spur_at_nyquist():
    # A cosine at fs/2 of amplitude a has mean square a^2, twice that of a sine.
    record = tone(4096, 101) + 1e-3 * np.cos(np.pi * np.arange(4096))
    assert spectrum.coherent(record).sfdr_db == pytest.approx(10 * np.log10(0.5 / 1e-6), abs=0.1)


def test_known_noise_level():
    noise = np.random.default_rng(7).standard_normal(16384)
    noise -= noise.mean()
    noise *= 2e-3 / np.sqrt(np.mean(noise ** 2))
    result = spectrum.coherent(tone(16384, 1001) + noise)
    assert result.sndr_db == pytest.approx(10 * np.log10(0.5 / 4e-6), abs=0.05)


def test_quantised_sine_long_record():
    size = 4096
    volts = tone(size, 1001, 1.2 * 1023 / 1024)
    result = spectrum.coherent(ideal_code(volts))
    assert result.sndr_db == pytest.approx(61.96, abs=0.2)
    assert result.enob == pytest.approx(10.0, abs=0.05)


def test_quantised_sine_short_record():
    # 64 samples at 31/64 of fs leave the quantisation noise in few bins, so the figure
    # scatters by about a decibel around the ideal one.
    volts = tone(64, 31, 1.2 * 1023 / 1024)
    result = spectrum.coherent(ideal_code(volts))
    assert result.signal_bin == 31
    assert result.sndr_db == pytest.approx(61.96, abs=1.5)


def test_enob_from_sndr():
    record = tone(1024, 37) + tone(1024, 111, 10 ** (-50 / 20))
    result = spectrum.coherent(record)
    assert result.sndr_db == pytest.approx(50.0, abs=1e-6)
    assert result.enob == pytest.approx((50.0 - 1.76) / 6.02, abs=1e-6)


def test_signal_bin_given():
    record = tone(1024, 37) + tone(1024, 111, 0.1)
    result = spectrum.coherent(record, signal_bin=37)
    assert result.sfdr_db == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("record, message", [
    (np.zeros(8), "at least 16"),
    (np.ones((4, 16)), "at least 16"),
    (np.r_[tone(64, 5)[:-1], np.nan], "not a number"),
    (np.full(64, 3.0), "constant"),
])
def test_bad_records_raise(record, message):
    with pytest.raises(ValueError, match=message):
        spectrum.coherent(record)


def test_bad_signal_bin_raises():
    with pytest.raises(ValueError, match="outside"):
        spectrum.coherent(tone(64, 5), signal_bin=33)
    with pytest.raises(ValueError, match="strongest tone"):
        spectrum.coherent(tone(64, 5) + tone(64, 9, 0.5), signal_bin=9)
