import pytest

from becsar import blocks

LOG = """ngspice output
vn_mv = 0.412
offset_hi_mv = -1.5e-1
pedestal 0.05 0.0173 0.0174
pedestal 0.15 0.0129 0.0130
"""


def test_figure_reads_one_value():
    assert blocks.figure(LOG, "vn_mv") == pytest.approx(0.412)
    assert blocks.figure(LOG, "offset_hi_mv") == pytest.approx(-0.15)


def test_figure_missing_twice_or_garbled_fails():
    with pytest.raises(blocks.SimulationError, match="0 times"):
        blocks.figure(LOG, "vn_v")
    with pytest.raises(blocks.SimulationError, match="2 times"):
        blocks.figure(LOG + "vn_mv = 0.5\n", "vn_mv")
    with pytest.raises(blocks.SimulationError, match="not a number"):
        blocks.figure("vn_mv = fail\n", "vn_mv")
    with pytest.raises(blocks.SimulationError, match="not finite"):
        blocks.figure("vn_mv = inf\n", "vn_mv")


def test_rows_in_order_and_width():
    assert blocks.rows(LOG, "pedestal", 3) == [[0.05, 0.0173, 0.0174], [0.15, 0.0129, 0.0130]]
    with pytest.raises(blocks.SimulationError, match="fields"):
        blocks.rows(LOG, "pedestal", 2)
    with pytest.raises(blocks.SimulationError, match="no step line"):
        blocks.rows(LOG, "step", 3)
    with pytest.raises(blocks.SimulationError, match="not a number"):
        blocks.rows("pedestal 0.05 x 0.1\n", "pedestal", 3)


def test_compose_inlines_and_sets_parameters(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\n.include $ROOT/cells/sr_latch.spice\n.param vcm=0.6\n.end\n")
    deck = blocks.compose(template, "HEADER", "NETLIST", {"vcm": 0.1})
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include HEADER", ".include NETLIST"]
    assert ".subckt sr_latch" in deck and "$ROOT" not in deck
    assert ".param vcm=0.1" in lines and ".param vcm=0.6" not in lines


def test_compose_fails_on_a_parameter_the_deck_lacks(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\n.param vcm=0.6\n.end\n")
    with pytest.raises(blocks.SimulationError, match="0 times"):
        blocks.compose(template, "H", "N", {"trim": 1})
