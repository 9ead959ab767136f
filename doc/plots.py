import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from becsar import model, params, spectrum  # noqa: E402

SAMPLE_RATE_HZ = 5e6
FULL_SCALE_CODES = 512      # peak of a 0 dBFS sine
LEVEL_COUNT = 8             # dc_codes prints its eight DC levels, then two near full scale
CODE_LINE = re.compile(r"#\s*([-+]?[\d.]+) V: code ([-\d.]+), model ([-\d.]+), ideal ([-\d.]+)\s*$")
WHERE = re.compile(r"(\S+) vcm=([-\d.]+)")
plt.rcParams.update({"figure.figsize": (4.8, 3.6), "figure.dpi": 100, "savefig.dpi": 100, "axes.grid": True,
                     "grid.alpha": 0.3, "axes.titlesize": 10, "legend.fontsize": 7})


# INPUTS
def limits():
    path = ROOT / "signoff/becsar.limits.toml"
    with path.open("rb") as stream:
        table = tomllib.load(stream)
    corners = {corner["name"]: corner["process"] for corner in table.get("corner", [])}
    decision = [row["max"] for row in table.get("spec", []) if row.get("name") == "decision_time" and "max" in row]
    if "tt" not in corners.values() or not decision:
        raise ValueError(f"{path}: no typical corner or no decision_time limit")
    return list(corners), [name for name, process in corners.items() if process == "tt"][0], decision[0]


def model_run(spec, corner):
    """The corner's first mismatch sample, else its nominal run."""
    samples = sorted((int(found[1]), path) for path in (spec / "model").glob(f"{corner}_sample_*")
                     if (found := re.fullmatch(rf"{corner}_sample_(\d+)", path.name)))
    folder, which = (samples[0][1], f"sample {samples[0][0]}") if samples else (spec / "model" / corner, "nominal")
    return folder, which, params.read(folder / "model.params")


def dc_codes(path):
    found = [CODE_LINE.match(line) for line in path.read_text().splitlines()]
    levels = np.array([[float(field) for field in line.groups()] for line in found if line])
    if len(levels) != LEVEL_COUNT + 2 or np.any(np.diff(levels[:LEVEL_COUNT, 0]) <= 0):
        raise ValueError(f"{path}: {len(levels)} code lines, {LEVEL_COUNT} rising DC levels and two more expected")
    return levels[:LEVEL_COUNT]


def spec_values(spec, names, corners):
    path = spec / "values.csv"
    points = []
    with path.open(newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {table.fieldnames}")
        for row in (row for row in table if row["row"] in names):
            where = WHERE.fullmatch(row["where"])
            if not where:
                raise ValueError(f"{path}: {row['row']} at '{row['where']}' names no corner and common mode")
            points.append((where[1], float(where[2]), float(row["value"]), row["netlist"]))
    common_modes = {vcm for _, vcm, _, _ in points}
    odd = sorted({(corner, vcm) for corner in corners for vcm in common_modes} ^ {point[:2] for point in points})
    if not points or odd:
        raise ValueError(f"{path}: {' and '.join(names)} missing or unexpected at {odd or 'every corner'}")
    return points


# PLOTS
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(path, record, figures, title):
    magnitude = np.abs(np.fft.rfft(record - record.mean()))[1:] / (record.size / 2 * FULL_SCALE_CODES)
    frequency_mhz = np.arange(1, magnitude.size + 1) * SAMPLE_RATE_HZ / record.size / 1e6
    figure, axes = plt.subplots()
    axes.plot(frequency_mhz, 20 * np.log10(np.maximum(magnitude, 1e-9)), linewidth=0.6)
    axes.set(xlabel="Frequency (MHz)", ylabel="Power (dBFS)", ylim=(-130, 5), xlim=(0, SAMPLE_RATE_HZ / 2e6))
    axes.set_title(f"{title}\nSNDR {figures.sndr_db:.1f} dB, SFDR {figures.sfdr_db:.1f} dB")
    save(figure, path)


def plot_code_error(path, levels):
    figure, axes = plt.subplots()
    for index, (corner, table) in enumerate(levels.items()):
        axes.plot(table[:, 0], table[:, 1] - table[:, 3], "o", color=f"C{index}", label=f"{corner}, transistors")
        axes.plot(table[:, 0], table[:, 2] - table[:, 3], "o--", fillstyle="none", color=f"C{index}",
                  label=f"{corner}, model")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set(xlabel="Differential input (V)", ylabel="Code - ideal (LSB)",
             title="dc_codes, eight DC levels at each corner")
    axes.legend(ncol=2)
    save(figure, path)


def plot_comparator(path, runs, noise):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for index, (corner, (_, which, values)) in enumerate(runs.items()):
        cm = values["cmp_cm_v"]
        top.plot(cm, 1e3 * np.array(values["cmp_offset_v"]), "o-", color=f"C{index}")
        bottom.plot(cm, 1e3 * np.array(values["cmp_noise_v"]), "o-", color=f"C{index}", label=f"{corner}, {which}")
        bench = sorted((vcm, value) for name, vcm, value, _ in noise if name == corner)
        bottom.plot(*zip(*bench), "s", fillstyle="none", color=f"C{index}",
                    label="noise bench" if index == len(runs) - 1 else None)
    top.set(ylabel="Offset (mV)")
    bottom.set(xlabel="Common mode (V)", ylabel="Noise (mV rms)")
    bottom.set_title("input-referred noise, an estimate from .noise", fontsize=8)
    figure.suptitle("comparator, model.params of each corner's model run", fontsize=10)
    bottom.legend(loc="upper right")
    save(figure, path)


def plot_decision(path, corners, points, limit):
    figure, axes = plt.subplots()
    common_modes = sorted({vcm for _, vcm, _, _ in points})
    for index, vcm in enumerate(common_modes):
        x, y = zip(*sorted((corners.index(corner), value) for corner, at, value, _ in points if at == vcm))
        axes.plot(np.array(x) + 0.06 * (index - (len(common_modes) - 1) / 2), y, "o", label=f"vcm {vcm:g} V")
    axes.axhline(limit, color="red", linestyle="--", label=f"limit {limit:g} ns")
    axes.set_xticks(range(len(corners)), corners)
    netlists = ", ".join(sorted({netlist for _, _, _, netlist in points}))
    axes.set(xlabel="Corner", ylabel="Decision time (ns)", ylim=(0, 1.15 * limit),
             title=f"decision bench, values.csv ({netlists} netlist)")
    axes.legend(loc="lower right")
    save(figure, path)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 doc/plots.py SPEC_FOLDER OUTPUT_FOLDER")
    spec, out = map(Path, arguments)
    corners, typical, decision_limit = limits()

    # READ EVERYTHING
    # Every input is read and checked before the first plot is written, so a broken run leaves the
    # old plots rather than a mixed set.
    runs = {corner: model_run(spec, corner) for corner in corners}
    sine_path = runs[typical][0] / "sine_codes.txt"
    codes = np.loadtxt(sine_path, ndmin=1)
    if codes.size != model.RECORD + model.LEAD_IN:
        raise ValueError(f"{sine_path}: {codes.size} codes, {model.RECORD + model.LEAD_IN} expected")
    record = codes[model.LEAD_IN:]
    figures = spectrum.coherent(record, signal_bin=model.SIGNAL_BIN)
    levels = {corner: dc_codes(spec / "dc_codes" / corner / "command.log") for corner in corners}
    noise = spec_values(spec, ["input_noise", "input_noise_low_cm"], corners)
    decision = spec_values(spec, ["decision_time", "decision_time_low_cm"], corners)

    # DRAW
    out.mkdir(parents=True, exist_ok=True)
    plot_spectrum(out / "model_spectrum.png", record, figures, f"model, {typical}, {runs[typical][1]}")
    plot_code_error(out / "dc_code_error.png", levels)
    plot_comparator(out / "comparator_vs_cm.png", runs, noise)
    plot_decision(out / "decision_time.png", corners, decision, decision_limit)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
