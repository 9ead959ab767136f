import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from becsar import budget, params

ROOT = Path(__file__).resolve().parents[1]
LSB = 2.4 / 1024
SIGNAL_RMS = 1.2 * 10 ** (-1 / 20) / math.sqrt(2)


def ideal_values(**changes):
    steps = [0.6 / 2 ** index for index in range(9)]
    values = {
        "temp_c": [27.0],
        "vdd_v": [1.8],
        "vref_v": [1.2],
        "rs_ohm": [50.0],
        "ctot_p_f": [1.4e-12],
        "ctot_n_f": [1.4e-12],
        "step_p_v": list(steps),
        "step_n_v": list(steps),
        "level_v": [0.0, 1.2],
        "ron_p_ohm": [0.0, 0.0],
        "ron_n_ohm": [0.0, 0.0],
        "pedestal_p_v": [0.0, 0.0],
        "pedestal_n_v": [0.0, 0.0],
        "droop_p_v_per_s": [0.0, 0.0],
        "droop_n_v_per_s": [0.0, 0.0],
        "cmp_cm_v": [0.0, 0.6],
        "cmp_offset_v": [0.0, 0.0],
        "cmp_noise_v": [0.0, 0.0],
    }
    values.update(changes)
    return values


def one_decision(volts, decision=9):
    offsets = np.zeros(10)
    offsets[decision] = volts
    return offsets


# QUANTISATION AND SUM

def test_ideal_quantiser_at_full_scale():
    assert budget.quantisation() == pytest.approx(LSB / math.sqrt(12))
    sndr = budget.sndr_db({"quantisation": budget.quantisation()}, amplitude_dbfs=0.0)
    assert sndr == pytest.approx(61.96, abs=0.01)


def test_sar_transfer_without_offsets_gives_the_quantiser():
    phase, inputs = budget._sine(-1.0, 1.2)
    centre = (np.arange(1024) - 511.5) * LSB
    codes = budget.sar_codes(inputs, np.zeros(10))
    assert np.array_equal(codes, budget._ideal_codes(inputs, 1.2))
    error = budget._ac_rms(centre[codes] - inputs, phase)
    assert error == pytest.approx(budget.quantisation(), rel=0.005)


def test_sum_of_known_contributions():
    parts = {"first": 3e-4, "second": 4e-4}
    assert budget.sndr_db(parts) == pytest.approx(20 * math.log10(SIGNAL_RMS / 5e-4), abs=1e-9)
    assert budget.sndr_db(parts) == pytest.approx(63.59, abs=0.01)
    assert budget.sndr_db(parts, amplitude_dbfs=0.0) == pytest.approx(64.59, abs=0.01)


# COMMON MODES AND COMPARATOR NOISE

def test_common_modes_of_the_ideal_array():
    expected = [0.6] + [0.6 / 2 ** decision for decision in range(1, 10)]
    assert budget.decision_common_modes(ideal_values()) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(0.02, 0.0), (0.0, 0.02)])
def test_common_modes_use_the_mean_pedestal_and_steps(first, second):
    values = ideal_values(pedestal_p_v=[first, first], pedestal_n_v=[second, second])
    values["step_p_v"][0] = 0.6 + 2 * first
    values["step_n_v"][0] = 0.6 + 2 * second
    modes = budget.decision_common_modes(values)
    assert modes[0] == pytest.approx(0.61)
    assert modes[1] == pytest.approx(0.61 - 0.31)


def test_flat_noise_passes_through():
    values = ideal_values(cmp_noise_v=[0.5e-3, 0.5e-3])
    assert budget.comparator_noise(values) == pytest.approx(0.5e-3)


def test_last_decision_noise_dominates():
    # The last decision sits at 1.17 mV and the one before at 2.34 mV, so only the last one
    # sees the noise, with weight 512 / 1023.
    values = ideal_values(cmp_cm_v=[0.0012, 0.0023], cmp_noise_v=[1e-3, 0.0], cmp_offset_v=[0, 0])
    assert budget.comparator_noise(values) == pytest.approx(math.sqrt(512 / 1023) * 1e-3)
    assert budget.comparator_noise(values) == pytest.approx(0.7075e-3, rel=1e-3)


def test_first_decision_noise_barely_counts():
    values = ideal_values(cmp_cm_v=[0.4, 0.5], cmp_noise_v=[0.0, 1e-3], cmp_offset_v=[0, 0])
    assert budget.comparator_noise(values) == pytest.approx(math.sqrt(1 / 1023) * 1e-3)


# OFFSET SHIFT

@pytest.mark.parametrize("offset", [-2e-3, 0.0, 1.5e-3, 5e-3])
def test_common_offset_gives_zero(offset):
    assert budget.offset_error(np.full(10, offset)) == pytest.approx(0.0, abs=1e-12)
    values = ideal_values(cmp_offset_v=[offset, offset])
    assert budget.offset_shift(values) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_at_the_last_decision(sign):
    # Half the transitions move by d against the weighted mean d / 2, so the error is d / 2.
    error = budget.offset_error(one_decision(sign * 1e-3))
    assert error == pytest.approx(math.sqrt(512 * 511) / 1023 * 1e-3, rel=1e-9)
    assert error == pytest.approx(0.5e-3, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_at_the_first_decision(sign):
    error = budget.offset_error(one_decision(sign * 1e-3, decision=0))
    assert error == pytest.approx(math.sqrt(1022) / 1023 * 1e-3, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("decision", [0, 5, 9])
def test_offset_estimate_against_the_sar_transfer(sign, decision):
    offsets = one_decision(sign * 1e-3, decision)
    estimate = budget.offset_error(offsets)
    assert budget.sar_offset_error(offsets) == pytest.approx(estimate, rel=0.2)


@pytest.mark.parametrize("rising", [True, False])
def test_offset_drifting_with_the_common_mode(rising):
    values = ideal_values(cmp_cm_v=[0.0, 0.6], cmp_offset_v=[0.0, 1e-3] if rising else [1e-3, 0.0])
    offsets = budget.decision_offsets(values)
    assert offsets[0] == pytest.approx(1e-3 if rising else 0.0)
    assert budget.offset_shift(values) == pytest.approx(0.0431e-3, rel=0.01)
    assert budget.sar_offset_error(offsets) == pytest.approx(budget.offset_shift(values), rel=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_offsets_beyond_one_lsb_use_the_sar_transfer(sign):
    # Past one LSB the last decision never changes its bit, so the converter quantises with
    # 2 LSB steps, which adds sqrt(4 - 1) LSB / sqrt(12) = LSB / 2.
    offsets = one_decision(sign * 3e-3)
    assert budget.offset_error(offsets) == pytest.approx(budget.sar_offset_error(offsets))
    assert budget.offset_error(offsets) == pytest.approx(LSB / 2, rel=0.02)


# DAC MISMATCH

def test_one_percent_unit_sigma():
    assert budget.dac_mismatch(0.01, amplitude_dbfs=0.0) == pytest.approx(0.265e-3, rel=0.02)
    assert budget.dac_mismatch(0.01, amplitude_dbfs=0.0) / LSB == pytest.approx(0.1131, rel=1e-3)


def test_unit_sigma_at_minus_one_dbfs():
    amplitude = 10 ** (-1 / 20)
    expected = math.sqrt(256 * (1 - amplitude ** 2 / 2)) * 0.01 * LSB
    assert budget.dac_mismatch(0.01) == pytest.approx(expected)


def test_kit_unit_sigma_of_the_combined_library():
    # 0.47 % over the 1.15 by 1.15 um unit that the combined library draws
    assert budget.kit_unit_sigma() == pytest.approx(0.0047 / 1.15)
    assert budget.kit_unit_sigma() == pytest.approx(0.004087, rel=1e-3)
    assert budget.kit_unit_sigma(2, 2) == pytest.approx(0.0047 / 2.15)


def test_kit_unit_sigma_of_the_older_library():
    assert budget.kit_unit_sigma(library="older") == pytest.approx(0.028 / 0.975)
    assert 100 * budget.kit_unit_sigma(library="older") == pytest.approx(2.87, abs=0.005)
    assert budget.kit_unit_sigma(2, 2, "older") == pytest.approx(0.028 / 1.975)


def test_kit_unit_sigma_rejects_an_unknown_library():
    with pytest.raises(ValueError, match="nokit"):
        budget.kit_unit_sigma(library="nokit")


def test_scaled_step_errors_scale_the_mismatch():
    values = ideal_values()
    values["step_p_v"] = [step * (1 + 0.001 * (-1) ** index) for index, step in enumerate(values["step_p_v"])]
    once = budget.step_mismatch(values)
    scaled = budget.scaled_step_errors(values, 7.0)
    assert budget.step_mismatch(scaled) == pytest.approx(7.0 * once, rel=1e-9)
    assert sum(scaled["step_p_v"]) == pytest.approx(sum(values["step_p_v"]), rel=1e-12)
    assert scaled["step_n_v"] == pytest.approx(values["step_n_v"], rel=1e-12)
    assert budget.scaled_step_errors(values, 1.0)["step_p_v"] == pytest.approx(values["step_p_v"], rel=1e-12)


def test_ideal_steps_have_no_mismatch():
    assert budget.step_mismatch(ideal_values()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("sign", [1, -1])
def test_error_on_the_smallest_weight(side, sign):
    # The weight-1 error toggles with the code's bit 1, half the time on, so about d / 2.
    values = ideal_values()
    values[f"step_{side}_v"][8] += sign * 1e-3
    assert budget.step_mismatch(values) == pytest.approx(0.5e-3, rel=0.01)


def test_drawn_steps_agree_with_the_unit_sigma():
    # The fundamental is left out of the steps' figure, so it reads about 7% low.
    generator = np.random.default_rng(20)
    edges = np.cumsum([0] + budget.WEIGHTS)
    squares = []
    for _ in range(100):
        values = ideal_values()
        for side in ("p", "n"):
            units = 1 + 0.01 * generator.standard_normal(512)
            weights = [units[edges[index]:edges[index + 1]].sum() for index in range(9)]
            values[f"step_{side}_v"] = list(1.2 * np.array(weights) / units.sum())
        squares.append(budget.step_mismatch(values) ** 2)
    assert math.sqrt(np.mean(squares)) == pytest.approx(budget.dac_mismatch(0.01), rel=0.15)


# KTC, SAMPLER AND DROOP

def test_ktc_at_one_picofarad():
    values = ideal_values(temp_c=[26.85], ctot_p_f=[1e-12], ctot_n_f=[1e-12])
    assert budget.ktc(values) == pytest.approx(91.0e-6, rel=2e-3)


@pytest.mark.parametrize("first, second", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_ktc_of_unequal_sides(first, second):
    values = ideal_values(temp_c=[26.85], ctot_p_f=[first], ctot_n_f=[second])
    expected = math.sqrt(1.380649e-23 * 300 * (1 / 1e-12 + 1 / 3e-12))
    assert budget.ktc(values) == pytest.approx(expected)


def test_sampler_distortion():
    assert budget.sampler_distortion(60.0) == pytest.approx(SIGNAL_RMS * 1e-3)


@pytest.mark.parametrize("droop", [0.3, -0.3])
def test_hold_droop(droop):
    assert budget.hold_droop(droop) == pytest.approx(0.3 * LSB / math.sqrt(3))


# WHOLE BUDGET

def test_contributions_of_the_ideal_converter():
    parts = budget.contributions(ideal_values(), 200.0, 0.0, 0.0)
    assert list(parts) == ["quantisation", "comparator_noise", "offset_shift", "dac_mismatch",
                           "ktc", "sampler_distortion", "hold_droop"]
    assert parts["comparator_noise"] == parts["offset_shift"] == parts["dac_mismatch"] == 0
    assert budget.sndr_db(parts) == pytest.approx(60.96 - 0.05, abs=0.03)


def test_each_contributor_lowers_the_sndr():
    values = ideal_values(cmp_noise_v=[0.3e-3, 0.3e-3], cmp_offset_v=[0.0, 1e-3])
    base = budget.sndr_db(budget.contributions(values, 200.0, 0.0, 0.0))
    worse = budget.contributions(values, 60.0, 0.2, 0.01)
    assert budget.sndr_db(worse) < base - 1
    assert all(value > 0 for value in worse.values())


# BAD INPUT

@pytest.mark.parametrize("change, message", [
    ({"ctot_p_f": [-1e-12]}, "ctot_p_f"),
    ({"ctot_n_f": [0.0]}, "ctot_n_f"),
    ({"step_p_v": [0.6] * 8}, "step_p_v needs 9"),
    ({"step_n_v": [0.6] * 8 + [float("nan")]}, "step_n_v"),
    ({"cmp_noise_v": [1e-3, -1e-3]}, "cmp_noise_v"),
    ({"cmp_offset_v": [0.0]}, "cmp_offset_v"),
    ({"vref_v": ["high"]}, "vref_v"),
])
def test_garbled_parameters(change, message):
    with pytest.raises(ValueError, match=message):
        budget.contributions(ideal_values(**change), 80.0, 0.0, 0.01)


def test_missing_parameter():
    values = ideal_values()
    del values["cmp_noise_v"]
    with pytest.raises(ValueError, match="lack cmp_noise_v"):
        budget.contributions(values, 80.0, 0.0, 0.01)


@pytest.mark.parametrize("sndr", ["abc", None, float("nan"), True])
def test_sampler_sndr_not_a_number(sndr):
    with pytest.raises(ValueError, match="sampler_sndr_db"):
        budget.contributions(ideal_values(), sndr, 0.0, 0.01)


@pytest.mark.parametrize("sigma", [-0.01, float("nan")])
def test_bad_unit_sigma(sigma):
    with pytest.raises(ValueError, match="unit_sigma"):
        budget.contributions(ideal_values(), 80.0, 0.0, sigma)


def test_bad_droop_and_contribution():
    with pytest.raises(ValueError, match="droop_lsb"):
        budget.contributions(ideal_values(), 80.0, float("inf"), 0.01)
    with pytest.raises(ValueError, match="ktc"):
        budget.sndr_db({"quantisation": 1e-3, "ktc": -1e-4})
    with pytest.raises(ValueError, match="offsets need one value"):
        budget.offset_error(np.zeros(9))


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "becsar.budget", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


def test_command_line(tmp_path):
    path = tmp_path / "ideal.params"
    params.write(path, ideal_values())
    result = run(str(path), "--sampler-sndr-db", "200", "--droop-lsb", "0", "--unit-sigma", "0")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["quantisation_mv"] == pytest.approx(0.6766, abs=1e-4)
    assert figures["step_mismatch_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["budget_sndr_db"] == pytest.approx(60.91, abs=0.03)


def test_command_line_takes_the_kit_sigma(tmp_path):
    path = tmp_path / "ideal.params"
    params.write(path, ideal_values())
    figures = printed(run(str(path), "--sampler-sndr-db", "90", "--droop-lsb", "0").stdout)
    assert figures["unit_sigma_pct"] == pytest.approx(100 * budget.kit_unit_sigma(), rel=1e-3)
    assert figures["dac_mismatch_mv"] == pytest.approx(
        1e3 * budget.dac_mismatch(budget.kit_unit_sigma()), rel=1e-3)


def test_command_line_rejects_bad_input(tmp_path):
    path = tmp_path / "bad.params"
    params.write(path, ideal_values())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("cmp_noise_v")))
    result = run(str(path), "--sampler-sndr-db", "90", "--droop-lsb", "0")
    assert result.returncode != 0 and "lack" in result.stderr
    result = run(str(path), "--sampler-sndr-db", "nan", "--droop-lsb", "0")
    assert result.returncode != 0 and "not a finite number" in result.stderr
    result = run(str(tmp_path / "none.params"), "--sampler-sndr-db", "90", "--droop-lsb", "0")
    assert result.returncode != 0 and "budget:" in result.stderr
