from pathlib import Path

import numpy as np


def read(path, columns):
    """Columns of an ngspice wrdata file, as {name: array}.

    wrdata writes a time column before each vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulation output at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(words) != 2 * len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {2 * len(columns)}")
    if not rows:
        raise ValueError(f"{path} holds no rows")
    table = np.array(rows)
    found = {"time": table[:, 0]}
    for index, name in enumerate(columns):
        found[name] = table[:, 2 * index + 1]
    return found
