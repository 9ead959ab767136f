import numpy as np

BITS = 10
CODES = 2 ** BITS


def ideal_code(v_diff, vref=1.2):
    """Offset binary code of an ideal converter for a differential input in volts.

    One LSB is 2 vref / 1024 and 0 V lies on the transition from 511 to 512. An input
    on a transition gets the upper code, as floor(v_diff / LSB) + 512 does. The ratio is
    rounded to a millionth of an LSB first, so that a decimal input on a transition
    (-1.05 V is -448 LSB) is not pushed below it by binary rounding. Codes are clipped
    to 0..1023.
    """
    volts = np.asarray(v_diff, dtype=float)
    if not np.all(np.isfinite(volts)):
        raise ValueError("the input holds a value that is not a finite number")
    if not (np.isfinite(vref) and vref > 0):
        raise ValueError(f"vref must be a positive number, got {vref}")

    steps = np.round(volts / (2 * vref / CODES), 6)
    codes = np.clip(np.floor(steps) + CODES // 2, 0, CODES - 1).astype(int)
    return int(codes) if codes.ndim == 0 else codes


def endpoint_deviation(inputs, codes):
    """Largest deviation in LSB of the codes from the line through the end points.

    The points are sorted by input first, so the end points are the lowest and
    highest inputs.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("inputs and codes must be one-dimensional")
    if x.size != y.size:
        raise ValueError(f"{x.size} inputs against {y.size} codes")
    if x.size < 3:
        raise ValueError(f"an endpoint fit needs at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("an input or code is not a finite number")

    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if x[0] == x[-1]:
        raise ValueError("the end points have the same input")

    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


def clipped(codes):
    """How many codes sit at either end of the range, 0 or 1023."""
    values = np.asarray(codes, dtype=float)
    return int(np.count_nonzero((values <= 0) | (values >= CODES - 1)))
