import csv
import re
import sys
import tempfile
import tomllib
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import budget, model, params  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/becsar.limits.toml", "signoff/becsar.toml"]
BEGIN = "<!-- BEGIN {name}: written by doc/datasheet.py from a sign-off run; edit the script, not the table -->"
END = "<!-- END {name} -->"

# Where each bench's figures come from.
SOURCES = {
    "decision": "extracted",
    "offset": "extracted",
    "offset_redraw": "extracted",
    "noise": "extracted, .noise estimate",
    "sampler": "schematic",
    "dc_codes": "mixed",
    "sine": "mixed",
    "model": "model",
    "logic": "RTL",
    "flow": "routed layout",
}


def fail(message):
    sys.exit(f"datasheet: {message}")


def rows():
    specs = []
    for config in CONFIGS:
        specs += tomllib.loads(Path(config).read_text()).get("spec", [])
    return specs


def values(spec_folder):
    path = spec_folder / "values.csv"
    if not path.is_file():
        fail(f"no {path}")
    table = defaultdict(lambda: defaultdict(list))
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split(",")[0]
            corner = next((name for name in CORNERS if corner.startswith(name)), corner)
            try:
                table[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                fail(f"{path}: {record['row']} at {record['where']} is not a number: {record['value']!r}")
    return table


def statuses(spec_folder):
    # signoff's own verdict on each row, from its table, by the row's words and its limit.
    path = spec_folder / "table.md"
    if not path.is_file():
        fail(f"no {path}")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found[(cells[0], cells[1])] = cells[7].replace(" on the schematic", "")
    return found


def table_limit(spec):
    # The limit as signoff's table writes it.
    if "min" in spec and "max" in spec:
        return f"at least {spec['min']:g}, at most {spec['max']:g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


def worst(numbers, spec):
    if not numbers:
        return None
    return min(numbers) if "min" in spec and "max" not in spec else max(numbers)


def number(value):
    if value is None:
        return ""
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"
    return f"{value:.2e}"


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    return (f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}") + unit


def row_table(specs, table, verdicts, stretch):
    lines = ["| row | limit | tt | ss_cold | ff_hot | source | status |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        if bool(spec.get("stretch")) != stretch:
            continue
        bench = spec["figure"].split(".")[0]
        cells = [number(worst(table[spec["name"]].get(corner, []), spec)) for corner in CORNERS]
        status = verdicts.get((spec.get("about", ""), table_limit(spec)), "not in the run's table")
        source = "model against mixed" if spec["name"] == "model_agreement" else SOURCES.get(bench, bench)
        lines.append(f"| {spec['name']} | {limit(spec)} | " + " | ".join(cells) + f" | {source} | {status} |")
    return lines


def log_figures(path, names):
    if not path.is_file():
        fail(f"no {path}")
    text = path.read_text()
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(match) != 1:
            fail(f"{path}: {name} printed {len(match)} times")
        found[name] = float(match[0])
    return found


def walden(power_mw, runs):
    enob = float(np.median([run["enob"] for run in runs]))
    return 1e15 * 1e-3 * power_mw / (2 ** enob * 5e6)


def schreier(power_mw, runs):
    sndr = float(np.median([run["sndr_db"] for run in runs]))
    return sndr + 10 * np.log10(2.5e6 / (1e-3 * power_mw))


def converter_table(spec_folder):
    lines = ["| figure | tt | ss_cold | ff_hot | source |", "|---|---|---|---|---|"]
    figures = {corner: log_figures(spec_folder / "dc_codes" / corner / "command.log",
                                   ["midscale_error_lsb", "gain_error_pct", "vdd_power_mw", "vref_power_mw", "power_mw"])
               for corner in CORNERS}
    model = {corner: [] for corner in CORNERS}
    for folder in sorted((spec_folder / "model").glob("*")):
        corner = next((name for name in CORNERS if folder.name.startswith(name)), None)
        if corner:
            model[corner].append(log_figures(folder / "command.log", ["sndr_db", "sfdr_db", "enob"]))
    for corner in CORNERS:
        if not model[corner]:
            fail(f"no model run at {corner}")
    entries = [
        ("offset at midscale, LSB", lambda corner: figures[corner]["midscale_error_lsb"], "mixed"),
        ("gain error over the eight DC levels, %", lambda corner: figures[corner]["gain_error_pct"], "mixed"),
        ("power at the DC levels, mW", lambda corner: figures[corner]["power_mw"], "mixed"),
        ("of which from vref, uW", lambda corner: 1e3 * figures[corner]["vref_power_mw"], "mixed"),
        ("model SNDR, median of the samples, dB", lambda corner: float(np.median([run["sndr_db"] for run in model[corner]])), "model"),
        ("model SNDR, worst sample, dB", lambda corner: min(run["sndr_db"] for run in model[corner]), "model"),
        ("model SFDR, worst sample, dB", lambda corner: min(run["sfdr_db"] for run in model[corner]), "model"),
        ("model ENOB, worst sample, bits", lambda corner: min(run["enob"] for run in model[corner]), "model"),
        ("Walden figure of merit, fJ a step", lambda corner: walden(figures[corner]["power_mw"], model[corner]), "mixed and model"),
        ("Schreier figure of merit, dB", lambda corner: schreier(figures[corner]["power_mw"], model[corner]), "mixed and model"),
    ]
    for label, pick, source in entries:
        lines.append(f"| {label} | " + " | ".join(number(pick(corner)) for corner in CORNERS) + f" | {source} |")
    return lines


def offset_note(spec_folder):
    # The converter's offset on devices without mismatch, against the comparator's untrimmed
    # offset at 0.6 V over the offset bench's mismatch samples.
    largest = {}
    for corner in CORNERS:
        folders = sorted((spec_folder / "offset").glob(f"{corner}_sample_*"))
        if not folders:
            fail(f"no offset sample at {corner}")
        largest[corner] = max(abs(log_figures(folder / "run.log", ["offset_hi_mv"])["offset_hi_mv"])
                              for folder in folders)
    corner = max(largest, key=largest.get)
    offset_mv = largest[corner]
    return ["Offset and gain error are for devices without mismatch. The comparator's untrimmed "
            f"offset at 0.6 V, up to {offset_mv:.1f} mV over the offset bench's samples at {corner}, "
            f"moves the converter's offset by up to about {offset_mv / (1e3 * budget.lsb()):.0f} LSB."]


def budget_table(spec_folder, table):
    # The budget of each corner's first mismatch sample, with the sampler's distortion and droop
    # from the sampler bench at the same corner.
    columns = {}
    for corner in CORNERS:
        folder = spec_folder / "model" / f"{corner}_sample_1"
        values = params.read(folder / "model.params")
        sampler_sndr = table["sampler_sndr"].get(corner)
        droop = table["hold_droop"].get(corner)
        if not sampler_sndr or not droop:
            fail(f"no sampler figures at {corner}")
        parts = budget.contributions(values, sampler_sndr[0], droop[0], budget.kit_unit_sigma())
        model_sndr = log_figures(folder / "command.log", ["sndr_db"])["sndr_db"]
        columns[corner] = (parts, budget.sndr_db(parts), model_sndr)
    names = list(columns["tt"][0])
    lines = ["| contributor, mV rms | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for name in names:
        lines.append(f"| {name.replace('_', ' ')} | " + " | ".join(number(1e3 * columns[corner][0][name]) for corner in CORNERS) + " |")
    lines.append("| budget SNDR, dB | " + " | ".join(number(columns[corner][1]) for corner in CORNERS) + " |")
    lines.append("| model SNDR of the same sample, dB | " + " | ".join(number(columns[corner][2]) for corner in CORNERS) + " |")
    return lines


def sensitivity_table(spec_folder):
    # The model's SNDR had the array drawn to the older ngspice library's MIM law: each sample's
    # step errors are scaled by the ratio of the two unit sigmas and the long record is run again.
    factor = budget.kit_unit_sigma(library="older") / budget.kit_unit_sigma()
    with tempfile.TemporaryDirectory() as scratch:
        binary = model.compile_model(scratch)
        jobs = []
        for corner in CORNERS:
            folders = sorted((spec_folder / "model").glob(f"{corner}_sample_*"))
            if not folders:
                fail(f"no model sample at {corner}")
            for folder in folders:
                # the same noise seed as the sample's own record, from the bench's note in the file
                source = folder / "model.params"
                match = re.search(r"sample (\d+)", source.read_text().splitlines()[0])
                if not match:
                    fail(f"{source} does not name its sample")
                run_folder = Path(scratch) / folder.name
                run_folder.mkdir()
                path = run_folder / "scaled.params"
                params.write(path, budget.scaled_step_errors(params.read(source), factor),
                             f"steps of {folder.name} with their errors times {factor:.2f}")
                jobs.append((corner, path, run_folder, 1000 + int(match.group(1))))

        # four records at a time, each one vvp process
        with ThreadPoolExecutor(max_workers=4) as pool:
            sndr = list(pool.map(lambda job: model.sine_figures(binary, job[1], job[2], seed=job[3]).sndr_db, jobs))
    results = defaultdict(list)
    for (corner, _, _, _), value in zip(jobs, sndr):
        results[corner].append(value)
    lines = [f"| model SNDR with step errors times {factor:.2f}, dB | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    lines.append("| median of the samples | " + " | ".join(number(float(np.median(results[corner]))) for corner in CORNERS) + " |")
    lines.append("| worst sample | " + " | ".join(number(min(results[corner])) for corner in CORNERS) + " |")
    return lines


def replace(text, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1:
        fail(f"the datasheet lacks exactly one {name} block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    if len(sys.argv) != 3:
        fail("usage: python3 doc/datasheet.py SPEC_FOLDER 'the run that made the figures'")
    spec_folder, run = Path(sys.argv[1]), sys.argv[2]
    specs, table, verdicts = rows(), values(spec_folder), statuses(spec_folder)
    blocks = {
        "rows": row_table(specs, table, verdicts, stretch=False),
        "stretch": row_table(specs, table, verdicts, stretch=True),
        "converter": converter_table(spec_folder),
        "offset": offset_note(spec_folder),
        "budget": budget_table(spec_folder, table),
        "sensitivity": sensitivity_table(spec_folder),
        "run": [f"Every figure in the tables above comes from {run}."],
    }

    # The datasheet holds every block and the README the specification's rows, so both show
    # the same figures.
    sheet = Path("doc/datasheet.md")
    text = sheet.read_text()
    for name, lines in blocks.items():
        text = replace(text, name, lines)
    sheet.write_text(text)
    readme = Path("README.md")
    text = replace(readme.read_text(), "rows", blocks["rows"])
    readme.write_text(replace(text, "run", blocks["run"]))


if __name__ == "__main__":
    main()
