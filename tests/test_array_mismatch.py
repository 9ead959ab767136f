import importlib.util
from pathlib import Path

import pytest

from becsar import blocks

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("array_mismatch", ROOT / "benches/array_mismatch.py")
array_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array_mismatch)


def groups_of(text):
    return array_mismatch.mim_groups(array_mismatch.cdac_lines(text))


def test_the_cell_has_nine_weights_and_the_dummy():
    groups = groups_of((ROOT / "cells/cdac.spice").read_text())
    assert sorted(groups) == sorted([f"bottom{bit}" for bit in range(9)] + ["vref"])
    units = {plate: sum(count for _, _, _, count in lines) for plate, lines in groups.items()}
    assert units["bottom8"] == 256
    assert units["bottom0"] == 1
    assert units["vref"] == 1


def test_every_weight_draws_its_whole_area_in_both_libraries():
    for lines in groups_of((ROOT / "cells/cdac.spice").read_text()).values():
        for fields, _, _, count in lines:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            assert float(values["mult"]) == count
            assert float(values["mf"]) == count


def test_continuation_lines_are_joined():
    text = (".subckt cdac top vin\n"
            "xc8 top bottom8 sky130_fd_pr__cap_mim_m3_1\n"
            "+ w=1 l=1 m=4 mult=4 $ four units\n"
            ".ends\n")
    groups = groups_of(text)
    assert groups["bottom8"][0][1:] == (1.0, 1.0, 4.0)


def test_a_mim_off_the_top_plate_is_refused():
    text = ".subckt cdac top vin\nxc8 vin bottom8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n"
    with pytest.raises(blocks.SimulationError, match="not on the top plate"):
        groups_of(text)


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(blocks.SimulationError, match="no whole"):
        array_mismatch.cdac_lines(".subckt sr_latch a b\n.ends\n")
