import math
import re
from pathlib import Path


def indexed(path, name, count):
    """Values echoed by a deck as `NAME_0 = x` ... `NAME_{count-1} = x`, in index order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulation log at {path}")
    pattern = re.compile(rf"^\s*{re.escape(name)}_(\d+)\s*=\s*(\S+)\s*$")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if not match:
            continue
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {name}_{index} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name}_{index} is not finite: {match.group(2)!r}")
        if index in values:
            raise ValueError(f"{path}: {name}_{index} is printed twice")
        values[index] = value
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise ValueError(f"{path}: {name}_{missing[0]} is missing ({len(missing)} of {count} absent)")
    extra = sorted(set(values) - set(range(count)))
    if extra:
        raise ValueError(f"{path}: {name}_{extra[0]} is beyond the {count} expected")
    return [values[index] for index in range(count)]


def converter_codes(path, count):
    """Codes echoed by a converter deck as `code_N`, each with its `valid_N` read beside it.

    A code read while valid was low is no conversion result, so it fails.
    """
    codes = indexed(path, "code", count)
    strobes = indexed(path, "valid", count)
    for index, strobe in enumerate(strobes):
        if strobe < 1:
            raise ValueError(f"{path}: valid was low when code_{index} was read")
    return codes
