import subprocess
from pathlib import Path

import numpy as np
import pytest

from becsar import wrdata

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"
PERIOD = 1 / 60e6
DACP = [f"dacp{k}" for k in range(8, -1, -1)]
DACN = [f"dacn{k}" for k in range(8, -1, -1)]
DATA = [f"data{k}" for k in range(9, -1, -1)]
OUTPUTS = ["sample", "en"] + DACP + DACN + DATA + ["valid"]
SIGNALS = ["clk", "rst_n", "q"] + OUTPUTS

# Conversions of the deck by first rising edge and the code its q pattern encodes. The
# reset is low over edges 65 and 66, so the conversion from edge 60 is cut and edge 67
# starts the first conversion after it.
CONVERSIONS = [(0, 0x2B5), (12, 0x14A), (24, 0x001), (36, 0x3FE), (48, 0x0F0), (60, 0x2BF),
               (67, 0x155), (79, 0x3FF)]
RESET_EDGES = (65, 66)
LAST_EDGE = 80


def crossings(time, wave, level):
    """Times and senses (+1 rising, -1 falling) at which a waveform crosses a level."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def expected_states():
    """Output levels expected in the high and low half of every clock cycle."""
    zero = dict.fromkeys(OUTPUTS, 0)
    table = {}
    previous = None
    for start, code in CONVERSIONS:
        if start == RESET_EDGES[-1] + 1:
            previous = None
        bits = [(code >> bit) & 1 for bit in range(9, -1, -1)]
        for cycle in range(12):
            for half in ("high", "low"):
                state = dict(zero)
                state["sample"] = int(cycle == 0 or (cycle == 1 and half == "high"))
                state["en"] = int(2 <= cycle <= 10 or (cycle == 1 and half == "low")
                                  or (cycle == 11 and half == "high"))
                if previous is not None:
                    state["valid"] = int(cycle == 0)
                    for bit, name in enumerate(reversed(DATA)):
                        state[name] = (previous >> bit) & 1
                decided = cycle - 1 if half == "low" else cycle - 2
                for step in range(min(max(decided, 0), 9)):
                    state[DACP[step] if bits[step] else DACN[step]] = 1
                table[start + cycle, half] = state
        previous = code
    for edge in RESET_EDGES:
        for half in ("high", "low"):
            table[edge, half] = dict(zero)
    return {key: value for key, value in table.items() if key[0] <= LAST_EDGE}


@pytest.fixture(scope="module", params=[1.62, 1.98])
def run(request, tmp_path_factory):
    vdd = request.param
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True, capture_output=True, timeout=600)
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"

    folder = tmp_path_factory.mktemp(f"cosim_{vdd}")
    include = (ROOT / "benches" / "logic_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "logic_cosim.inc").write_text(include)
    deck = (ROOT / "benches" / "logic_cosim.sp").read_text()
    assert "$ROOT/benches/logic_cosim.inc" in deck and ".param vdd=1.8" in deck
    deck = deck.replace("$ROOT/benches/logic_cosim.inc", "logic_cosim.inc")
    (folder / "deck.sp").write_text(deck.replace(".param vdd=1.8", f".param vdd={vdd}"))

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    # ngspice runs on with every output stuck low when d_cosim cannot load its library.
    assert "d_cosim failed" not in log and "Cannot open" not in log, log[-2000:]
    return vdd, wrdata.read(folder / "logic_cosim.txt", SIGNALS)


def clock_edges(vdd, waves):
    times, senses = crossings(waves["time"], waves["clk"], vdd / 2)
    rising, falling = times[senses > 0], times[senses < 0]
    assert rising.size > LAST_EDGE and falling.size > LAST_EDGE
    np.testing.assert_allclose(np.diff(rising), PERIOD, rtol=1e-6)
    return rising, falling


def test_levels(run):
    vdd, waves = run
    for name in OUTPUTS:
        assert waves[name].max() == pytest.approx(vdd, abs=1e-3), name
        assert waves[name].min() == pytest.approx(0.0, abs=1e-3), name


def test_sequence(run):
    vdd, waves = run
    rising, falling = clock_edges(vdd, waves)
    misses = []
    for (edge, half), state in expected_states().items():
        moment = (rising if half == "high" else falling)[edge] + PERIOD / 4
        seen = {name: int(np.interp(moment, waves["time"], waves[name]) > vdd / 2) for name in OUTPUTS}
        wrong = [f"{name}={seen[name]}" for name in OUTPUTS if seen[name] != state[name]]
        if wrong:
            misses.append(f"edge {edge} {half}: {' '.join(wrong)}")
    assert not misses, "\n".join(misses[:20])


def test_data_codes(run):
    vdd, waves = run
    rising, _ = clock_edges(vdd, waves)
    found = []
    for edge in (12, 24, 36, 48, 60, 79):
        moment = rising[edge] + PERIOD / 4
        bits = [int(np.interp(moment, waves["time"], waves[name]) > vdd / 2) for name in DATA]
        found.append(int("".join(map(str, bits)), 2))
    assert found == [0x2B5, 0x14A, 0x001, 0x3FE, 0x0F0, 0x155]


def test_pulse_widths(run):
    vdd, waves = run
    time = waves["time"]
    times, senses = crossings(time, waves["sample"], vdd / 2)
    assert senses[0] == 1 and senses.size == 16
    np.testing.assert_allclose(times[1::2] - times[0::2], 1.5 * PERIOD, atol=0.1e-9)

    # The sixth conversion is cut by the reset, and the eighth is still running at the end.
    times, senses = crossings(time, waves["en"], vdd / 2)
    rises, falls = times[senses > 0], times[senses < 0]
    assert rises.size == 8 and falls.size == 7
    widths = falls - rises[:7]
    np.testing.assert_allclose(np.delete(widths, 5), 10 * PERIOD, atol=0.1e-9)
    assert widths[5] < 4 * PERIOD

    times, senses = crossings(time, waves["valid"], vdd / 2)
    assert senses[0] == 1 and senses.size == 12
    np.testing.assert_allclose(times[1::2] - times[0::2], PERIOD, atol=0.1e-9)


# Clock edge that moves each output, by its sense. Set dac bits follow falling edges and
# clear at rising ones.
CAUSES = {"sample": {1: 1, -1: -1}, "en": {1: -1, -1: -1}, "valid": {1: 1, -1: 1}}
CAUSES.update({name: {1: -1, -1: 1} for name in DACP + DACN})
CAUSES.update({name: {1: 1, -1: 1} for name in DATA})


@pytest.mark.parametrize("name", OUTPUTS)
def test_edges_follow_the_right_clock_edge(run, name):
    vdd, waves = run
    time = waves["time"]
    clock_times, clock_senses = crossings(time, waves["clk"], vdd / 2)
    reset_times, reset_senses = crossings(time, waves["rst_n"], vdd / 2)
    reset_fall = reset_times[reset_senses < 0]
    assert reset_fall.size == 1

    times, senses = crossings(time, waves[name], vdd / 2)
    assert times.size, f"{name} never moves"
    for moment, sense in zip(times, senses):
        if sense < 0 and 0 < moment - reset_fall[0] < 0.5e-9:
            continue
        cause = clock_times[clock_times < moment].max()
        expected = CAUSES[name][sense]
        assert clock_senses[clock_times == cause][0] == expected, f"{name} at {moment * 1e9:.3f} ns"
        assert 0.1e-9 < moment - cause < 0.5e-9, f"{name} at {moment * 1e9:.3f} ns"


def test_reset_clears_every_output(run):
    vdd, waves = run
    reset_times, reset_senses = crossings(waves["time"], waves["rst_n"], vdd / 2)
    fall = reset_times[reset_senses < 0][0]
    before = {name: np.interp(fall - 1e-9, waves["time"], waves[name]) > vdd / 2 for name in OUTPUTS}
    assert before["en"] and any(before[name] for name in DATA)
    assert any(before[name] for name in DACP) and any(before[name] for name in DACN)
    after = [name for name in OUTPUTS if np.interp(fall + 1e-9, waves["time"], waves[name]) > 0.05]
    assert not after
