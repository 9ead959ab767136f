import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import blocks  # noqa: E402

# The bench runs the MIM lines of cdac as signoff netlists them, without the drivers, because the
# combined library gives every transistor instance its own model cards and 160 copies of the
# whole cell took 9 GB. A sigma from 1000 copies scatters by 1/sqrt(2 * 999), 2.2 %, so the
# row's 0.8 to 1.2 band lies nine of those from 1 for each weight.
COPIES = 1000
MIM = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY_HZ = 1e6


def cdac_lines(netlist_text):
    """The lines of the cdac subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].rstrip()
        if re.match(r"^\.subckt\s+cdac\s", line, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(r"^\.ends\b", line, re.IGNORECASE):
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    raise blocks.SimulationError("netlist: no whole .subckt cdac")


def mim_groups(lines):
    """MIM lines of the array, grouped by the plate that is not the top plate."""
    groups = {}
    for line in lines:
        fields = line.split()
        if MIM not in fields:
            continue
        if fields.index(MIM) != 3:
            raise blocks.SimulationError(f"netlist: MIM line with {fields.index(MIM) - 1} nodes: {line}")
        _, first, second = fields[:3]
        if first != "top":
            raise blocks.SimulationError(f"netlist: MIM line not on the top plate: {line}")
        values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise blocks.SimulationError(f"netlist: MIM line without numeric w and l: {line}") from None
        count = float(values.get("m", "1"))
        groups.setdefault(second, []).append((fields, width, length, count))
    if not groups:
        raise blocks.SimulationError("netlist: cdac has no MIM line")
    return groups


def deck(header, groups):
    # Each weight's plate (a bottom plate, or vref for the dummy) reaches ground through its own
    # 0 V source, one ac source drives every top plate, and the capacitance is current over omega.
    plates = sorted(groups)
    lines = ["* becsar array_mismatch: capacitance of every weight in many arrays",
             f".include {header}", "",
             f".subckt cdac_mim top {' '.join(plates)}"]
    for group in groups.values():
        lines += [" ".join(fields) for fields, _, _, _ in group]
    lines += [".ends cdac_mim", "", "vtop top 0 dc 0 ac 1"]
    for copy in range(COPIES):
        nodes = " ".join(f"p{copy}_{plate}" for plate in plates)
        lines.append(f"xa{copy} top {nodes} cdac_mim")
        lines += [f"v{copy}_{plate} p{copy}_{plate} 0 0" for plate in plates]
    lines += ["",
              # the library's law, read from the library itself
              ".meas ac law_mm param='sw_mm_cmim*mismatch_factor*MC_MM_SWITCH'",
              ".meas ac law_dw_um param='sw_cap_mim_dw*1e6'",
              "", ".control", "set num_threads=1",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for copy in range(COPIES):
        for plate in plates:
            lines.append(f"let c = abs(imag(i(v{copy}_{plate})))/(2*pi*{FREQUENCY_HZ:g})")
            lines.append(f"echo \"plate {plates.index(plate)} {copy} $&c\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    env = blocks.environment()
    groups = mim_groups(cdac_lines(env["netlist"].read_text()))
    plates = sorted(groups)
    log = blocks.simulate(deck(env["header"], groups), env["folder"], "arrays")
    law_mm = blocks.figure(log, "law_mm", "arrays")
    edge_um = blocks.figure(log, "law_dw_um", "arrays")
    if law_mm <= 0:
        raise blocks.SimulationError("arrays: the library's MIM mismatch is off in this run")
    rows = blocks.rows(log, "plate", 3, "arrays")
    if len(rows) != COPIES * len(plates):
        raise blocks.SimulationError(f"arrays: {len(rows)} plate lines, not {COPIES * len(plates)}")

    worst = 1.0
    for index, plate in enumerate(plates):
        capacitance = [row[2] for row in rows if int(row[0]) == index]
        if min(capacitance) <= 0:
            raise blocks.SimulationError(f"arrays: a weight on {plate} reads no capacitance")
        mean = sum(capacitance) / len(capacitance)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in capacitance) / (len(capacitance) - 1))
        # area law of the library that is simulated, over the whole area of the weight
        area = sum((width + edge_um) * (length + edge_um) * count for _, width, length, count in groups[plate])
        law = law_mm / math.sqrt(area)
        ratio = (sigma / mean) / law
        if abs(math.log(ratio)) > abs(math.log(worst)):
            worst = ratio
        print(f"{plate}_ff = {1e15 * mean:.3f}")
        print(f"{plate}_sigma_pct = {100 * sigma / mean:.4f}")
        print(f"{plate}_law_pct = {100 * law:.4f}")
        print(f"{plate}_law_ratio = {ratio:.3f}")
    print(f"law_ratio_worst = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except blocks.SimulationError as error:
        sys.exit(f"array_mismatch: {error}")
