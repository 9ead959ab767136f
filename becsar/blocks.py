import math
import os
import re
import subprocess
from pathlib import Path

from becsar import params

ROOT = Path(__file__).resolve().parents[1]

# Common modes of the model's comparator table: the floor, then the specification's points.
CMP_CM_V = [0.0, 0.1, 0.3, 0.6]


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner's settings that signoff passes to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "vdd_v": float(os.environ["SIGNOFF_VDD"]),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 0),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def _inline(text):
    # ngspice expands $ROOT in .include lines but not inside a d_cosim model's string, so the
    # project's own include files are copied in with $ROOT written out, as signoff does.
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line)
        if match:
            lines.append(_inline((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def compose(template, header, netlist, params=None):
    """A bench deck with the corner's header and netlist after its title line.

    $ROOT becomes the project's root, and each named .param line of the deck takes the value
    given, so the deck must already set every parameter that is overridden.
    """
    text = _inline(Path(template).read_text()) + "\n"
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name}={value}", text)
        if count != 1:
            raise SimulationError(f"{template} sets .param {name} {count} times, not once")
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(deck, folder, name):
    """Runs one deck in batch mode in its own folder and returns its log's text."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    deck_path = run_folder / "run.sp"
    log_path = run_folder / "run.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=run_folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, log in {log_path}")
    for line in log.splitlines():
        if re.search(r"^\s*Error\b|error:|singular matrix|timestep too small", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()} (log in {log_path})")
    return log


def figure(log, name, source="log"):
    """The number echoed as `name = value`, exactly once."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"{source}: {name} printed {len(values)} times, not once")
    return _number(values[0], f"{source}: {name}")


def rows(log, tag, width, source="log"):
    """Lines echoed as `tag a b ...` with width numbers each."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise SimulationError(f"{source}: {tag} line has {len(fields) - 1} fields: {line.strip()}")
            found.append([_number(field, f"{source}: {tag}") for field in fields[1:]])
    if not found:
        raise SimulationError(f"{source}: no {tag} line")
    return found


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what} is not finite: {text!r}")
    return value


# BLOCK SIMULATIONS
def array_parameters(env):
    """Switch resistance, pedestal, total capacitance, DAC steps and droop of both sides."""
    deck = compose(ROOT / "benches/model_array.sp", env["header"], env["netlist"])
    log = simulate(deck, env["folder"], "array")
    source = "array"

    # The pedestal's levels are the grid. The switch resistance is measured on the ramps'
    # own levels and put on the grid by linear interpolation, held at its ends.
    pedestal = rows(log, "pedestal", 3, source)
    values = {"level_v": [row[0] for row in pedestal]}
    for side in "pn":
        ron = rows(log, f"ron_{side}", 3, source)
        if any(down <= 0 or up <= 0 for _, down, up in ron):
            raise SimulationError(f"{source}: switch resistance of side {side} not positive")
        points = [(level, 0.5 * (down + up)) for level, down, up in ron]
        values[f"ron_{side}_ohm"] = [_interpolate(points, level) for level in values["level_v"]]

        # The n side held 1.2 V less each level while the p side held it.
        if side == "p":
            values["pedestal_p_v"] = [row[1] for row in pedestal]
        else:
            points = sorted((round(1.2 - row[0], 9), row[2]) for row in pedestal)
            values["pedestal_n_v"] = [_interpolate(points, level) for level in values["level_v"]]

        ctot = rows(log, f"ctot_{side}", 1, source)[0][0]
        if not 0.5e-12 < ctot < 10e-12:
            raise SimulationError(f"{source}: total capacitance of side {side} is {ctot:.3g} F")
        values[f"ctot_{side}_f"] = [ctot]

        droop = rows(log, f"droop_{side}", 3, source)[0]
        values[f"droop_{side}_v_per_s"] = droop[:2]

    steps = rows(log, "step", 3, source)
    if [row[0] for row in steps] != list(range(9)):
        raise SimulationError(f"{source}: steps printed out of order")
    for index, side in enumerate("pn"):
        values[f"step_{side}_v"] = [row[1 + index] for row in steps]
        if any(step <= 0 for step in values[f"step_{side}_v"]):
            raise SimulationError(f"{source}: a DAC step of side {side} is not positive")
    return values


def comparator_parameters(env, figures=None):
    """Offset and input-referred noise at each common mode of the table.

    figures, where given, takes the held common mode's largest error over the four searches.
    """
    deck = compose(ROOT / "benches/offset.sp", env["header"], env["netlist"], {"model_table": 1})
    log = simulate(deck, env["folder"], "offset")
    if "search ran into its range" in log or "unresolved" in log:
        raise SimulationError("offset: a search ran into its range or ended unresolved")
    offsets_mv = {0.0: figure(log, "offset_floor_mv", "offset"), 0.1: figure(log, "offset_lo_mv", "offset"),
                  0.3: figure(log, "offset_mid_mv", "offset"), 0.6: figure(log, "offset_hi_mv", "offset")}
    if figures is not None:
        figures["vcm_held_error_mv"] = figure(log, "vcm_held_error_mv", "offset")

    noise_mv = {}
    for vcm in CMP_CM_V:
        name = f"noise_{vcm:g}"
        deck = compose(ROOT / "benches/noise.sp", env["header"], env["netlist"], {"vcm": vcm})
        log = simulate(deck, env["folder"], name)
        noise_mv[vcm] = figure(log, "vn_mv", name)
        if noise_mv[vcm] <= 0:
            raise SimulationError(f"{name}: noise is not positive")

    return {"cmp_cm_v": CMP_CM_V, "cmp_offset_v": [1e-3 * offsets_mv[vcm] for vcm in CMP_CM_V],
            "cmp_noise_v": [1e-3 * noise_mv[vcm] for vcm in CMP_CM_V]}


def model_parameters(env, figures=None):
    values = {"temp_c": [env["temp_c"]], "vdd_v": [env["vdd_v"]], "vref_v": [1.2], "rs_ohm": [50.0]}
    values.update(array_parameters(env))
    values.update(comparator_parameters(env, figures))
    return values


def _interpolate(points, level):
    return params.interpolate([point[0] for point in points], [point[1] for point in points], level)
