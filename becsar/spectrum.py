import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int


def coherent(samples, signal_bin=None):
    """SNDR, SFDR and ENOB of a coherently sampled record, with no window.

    DC is left out. The signal is the strongest bin unless signal_bin names it.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise ValueError(f"a record needs at least 16 samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a number")

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    # The Nyquist bin of an even record has no mirror image, so it is halved to weigh
    # power like every other bin.
    if record.size % 2 == 0:
        power[-1] /= 2
    if not power.any():
        raise ValueError("the record is constant, so it holds no tone")
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{power.size - 1}")
    signal = power[signal_bin]
    rest = np.delete(power, signal_bin)
    if signal <= 0 or signal <= rest.max():
        raise ValueError("the record has no single strongest tone")

    noise = rest.sum()
    sndr = np.inf if noise == 0 else 10 * np.log10(signal / noise)
    spur = rest.max()
    sfdr = np.inf if spur == 0 else 10 * np.log10(signal / spur)
    return Spectrum(float(sndr), float(sfdr), float((sndr - 1.76) / 6.02), signal_bin)
