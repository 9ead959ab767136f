import math
from pathlib import Path

# FORMAT
# One parameter a line: its name, the count of its values, then the values, so that the model
# can read them with $fscanf. Lines that begin with # are comments. Names end in their unit.
SHAPES = {
    "temp_c": 1,
    "vdd_v": 1,
    "vref_v": 1,
    "rs_ohm": 1,
    "ctot_p_f": 1,
    "ctot_n_f": 1,
    "step_p_v": 9,
    "step_n_v": 9,
    "level_v": None,
    "ron_p_ohm": "level_v",
    "ron_n_ohm": "level_v",
    "pedestal_p_v": "level_v",
    "pedestal_n_v": "level_v",
    "droop_p_v_per_s": 2,
    "droop_n_v_per_s": 2,
    "cmp_cm_v": None,
    "cmp_offset_v": "cmp_cm_v",
    "cmp_noise_v": "cmp_cm_v",
}
ORDER = list(SHAPES)


def check(values):
    missing = [name for name in ORDER if name not in values]
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing)}")
    for name, shape in SHAPES.items():
        count = len(values[name])
        if isinstance(shape, int) and count != shape:
            raise ValueError(f"{name} needs {shape} values, got {count}")
        if isinstance(shape, str) and count != len(values[shape]):
            raise ValueError(f"{name} needs one value for each of {shape}, got {count}")
        if count == 0:
            raise ValueError(f"{name} has no value")
        if not all(math.isfinite(value) for value in values[name]):
            raise ValueError(f"{name} holds a value that is not a number")
    for grid in ("level_v", "cmp_cm_v"):
        points = values[grid]
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise ValueError(f"{grid} must rise strictly")


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, *fields = line.split()
        if name not in SHAPES:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            count = int(fields[0])
            values[name] = [float(field) for field in fields[1:]]
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: {name} has a count or value that is not a number") from None
        if count != len(values[name]):
            raise ValueError(f"{path}:{number}: {name} says {count} values and has {len(values[name])}")
    check(values)
    return values


def write(path, values, comment=""):
    values = {name: [float(value) for value in values[name]] for name in values}
    unknown = set(values) - set(SHAPES)
    if unknown:
        raise ValueError(f"unknown parameters {', '.join(sorted(unknown))}")
    check(values)
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} {len(values[name])} " + " ".join(f"{value:.9g}" for value in values[name]) for name in ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


def interpolate(grid, table, point):
    """Linear in between, held at the end values outside the grid."""
    if point <= grid[0]:
        return table[0]
    for index in range(1, len(grid)):
        if point <= grid[index]:
            fraction = (point - grid[index - 1]) / (grid[index] - grid[index - 1])
            return table[index - 1] + fraction * (table[index] - table[index - 1])
    return table[-1]
