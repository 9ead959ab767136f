import argparse
import math
import sys

import numpy as np

from becsar import params

BITS = 10
CODES = 2 ** BITS
UNITS = 512  # a side, with the dummy unit
WEIGHTS = [2 ** (BITS - 2 - index) for index in range(BITS - 1)]  # 256 ... 1
INPUT_CM_V = 0.6
BOLTZMANN = 1.380649e-23
SAMPLES = 2 ** 16
DITHERS = 16

# KIT MIM MISMATCH
# sky130_fd_pr__cap_mim_m3_1 draws its capacitance with a relative sigma of
# sigma_c / sqrt(wc lc N), wc and lc in um, where the drawn edges move by dw and N is the
# area factor of the instance. The kit has two libraries, and they differ:
# - combined (libs.tech/combined/continuous/models_capacitors.spice), which signoff simulates:
#   sigma_c = sw_mm_cmim = 0.47 %, dw = sw_cap_mim_dw = +0.15 um at the typical cap corner,
#   and N read from the instance parameter mult;
# - the older ngspice library (libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice):
#   sigma_c = 2.8 %, dw = m3_dw = -0.025 um, and N read from mf.
# The design is held to the combined library, which is the one signed off. The older one gives
# a unit sigma seven times larger, which the datasheet states as a sensitivity.
MIM_MISMATCH = {
    "combined": {"sigma": 0.0047, "edge_um": 0.15},
    "older": {"sigma": 0.028, "edge_um": -0.025},
}


def kit_unit_sigma(width_um=1.0, length_um=1.0, library="combined"):
    """Relative capacitance sigma of one cap_mim_m3_1 unit, from the named library's model."""
    if library not in MIM_MISMATCH:
        raise ValueError(f"no MIM mismatch law for library {library!r}")
    law = MIM_MISMATCH[library]
    width, length = width_um + law["edge_um"], length_um + law["edge_um"]
    if not (width > 0 and length > 0):
        raise ValueError(f"a MIM unit of {width_um} by {length_um} um has no area")
    return law["sigma"] / math.sqrt(width * length)


# INPUT CHECKS

def _number(name, value, low=None):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if low is not None and number < low:
        raise ValueError(f"{name} must be at least {low}, got {number}")
    return number


def _checked(values):
    if not isinstance(values, dict):
        raise ValueError("the model parameters must be a dict of name to values")
    numbers = {}
    for name, entry in values.items():
        try:
            numbers[name] = [float(value) for value in np.atleast_1d(entry)]
        except (TypeError, ValueError):
            raise ValueError(f"{name} has a value that is not a number") from None
    values = numbers
    params.check(values)
    if values["vref_v"][0] <= 0:
        raise ValueError(f"vref_v must be positive, got {values['vref_v'][0]}")
    for name in ("ctot_p_f", "ctot_n_f"):
        if values[name][0] <= 0:
            raise ValueError(f"{name} must be a positive capacitance, got {values[name][0]}")
    if values["temp_c"][0] <= -273.15:
        raise ValueError(f"temp_c lies below absolute zero, got {values['temp_c'][0]}")
    if min(values["cmp_noise_v"]) < 0:
        raise ValueError("cmp_noise_v holds a negative sigma")
    for name in ("step_p_v", "step_n_v"):
        if min(values[name]) <= 0:
            raise ValueError(f"{name} holds a step that is not positive")
    return values


def lsb(vref=1.2):
    return 2 * vref / CODES


def signal_rms(amplitude_dbfs=-1.0, vref=1.2):
    return vref * 10 ** (amplitude_dbfs / 20) / math.sqrt(2)


# DECISION COMMON MODES

def decision_common_modes(values):
    """Comparator input common mode at each of the ten decisions, bit 9 first.

    Each decision after the first pulls one side down by its step, so the common mode falls by
    half the step (the mean of the two sides' measured steps).
    """
    values = _checked(values)
    pedestal = 0.5 * (params.interpolate(values["level_v"], values["pedestal_p_v"], INPUT_CM_V)
                      + params.interpolate(values["level_v"], values["pedestal_n_v"], INPUT_CM_V))
    steps = 0.5 * (np.array(values["step_p_v"]) + np.array(values["step_n_v"]))
    switched = np.concatenate(([0.0], np.cumsum(steps)))
    return INPUT_CM_V + pedestal - switched / 2


def decision_weights():
    """Share of the 1023 code transitions that each decision sets, 2^m / 1023."""
    counts = 2.0 ** np.arange(BITS)
    return counts / counts.sum()


# CONTRIBUTORS

def quantisation(vref=1.2):
    return lsb(vref) / math.sqrt(12)


def comparator_noise(values):
    """Comparator noise as one input-referred sigma over the conversion.

    A decision's noise only counts while the residue lies close to its threshold. For an
    input spread over the range, decision m sets 2^m of the 1023 transitions, so it is the
    close decision for a share w_m = 2^m / 1023 of the inputs, and the last decision for
    about half of them. The noise adds as sigma_eff^2 = sum over m of w_m sigma(cm_m)^2,
    with sigma interpolated at each decision's common mode.
    """
    values = _checked(values)
    sigmas = [params.interpolate(values["cmp_cm_v"], values["cmp_noise_v"], cm)
              for cm in decision_common_modes(values)]
    return math.sqrt(float(np.dot(decision_weights(), np.square(sigmas))))


def decision_offsets(values):
    values = _checked(values)
    return np.array([params.interpolate(values["cmp_cm_v"], values["cmp_offset_v"], cm)
                     for cm in decision_common_modes(values)])


def offset_error(offsets, vref=1.2, amplitude_dbfs=-1.0):
    """RMS error added by a threshold error at each decision (offsets in volts, bit 9 first).

    A threshold error D_m at decision m moves each of its 2^m transitions by D_m, and the
    inputs in the band of width |D_m| beside a transition get the neighbouring code. The
    error there is LSB / 2 + x instead of LSB / 2 - x (x from 0 to |D_m|), so each band adds
    LSB D_m^2 to the integral of the squared error whatever the sign. Over an input spread
    evenly across the 1024 LSB range, decision m adds (2^m / 1024) D_m^2, which is taken as
    w_m D_m^2 with the noise weights. The weighted mean of the offsets only shifts the whole
    transfer, so the D_m are taken from it and a common offset gives zero. A sine does not
    visit every transition equally, so at -1 dBFS the estimate is within 20% of
    sar_offset_error for an offset at one decision, and within 10% for offsets that drift
    steadily with the common mode.

    The estimate holds while the offsets span less than one LSB, so that no band reaches
    the next transition. Beyond that codes go missing, and the error is taken from
    sar_offset_error instead.
    """
    offsets = np.array([_number("offset", value) for value in np.atleast_1d(offsets)])
    if offsets.size != BITS:
        raise ValueError(f"offsets need one value for each of {BITS} decisions, got {offsets.size}")
    if offsets.max() - offsets.min() >= lsb(vref):
        return sar_offset_error(offsets, vref, amplitude_dbfs)

    weights = decision_weights()
    deviations = offsets - np.dot(weights, offsets)
    return math.sqrt(float(np.dot(weights, np.square(deviations))))


def offset_shift(values, amplitude_dbfs=-1.0):
    values = _checked(values)
    return offset_error(decision_offsets(values), values["vref_v"][0], amplitude_dbfs)


def dac_mismatch(unit_sigma, amplitude_dbfs=-1.0, vref=1.2):
    """DAC error from the unit sigma, both sides, over a sine.

    A side of T = 512 units with S switched has an error variance of S (T - S) / T unit
    sigmas squared, in LSB^2. The p side switches the weights of the 1 bits and the n side
    those of the 0 bits, so over a sine of relative amplitude a each side gives
    128 (1 - a^2 / 2) sigma_u^2.
    """
    unit_sigma = _number("unit_sigma", unit_sigma, low=0.0)
    amplitude = 10 ** (_number("amplitude_dbfs", amplitude_dbfs) / 20)
    variance = 2 * (UNITS / 4) * (1 - amplitude ** 2 / 2) * unit_sigma ** 2
    return math.sqrt(variance) * lsb(vref)


def _step_errors(steps):
    """One side's steps against binary weights of their own measured total."""
    steps = np.array(steps, dtype=float)
    weights = np.array(WEIGHTS, dtype=float)
    return steps - weights * steps.sum() / weights.sum()


def step_mismatch(values, amplitude_dbfs=-1.0):
    """DAC error of one measured sample, from its steps, over a sine.

    Each side's steps are compared with binary weights of their own measured total, which
    leaves out gain. The DAC level of a code is the sum of the p-side errors of its 1 bits
    less the n-side errors of its 0 bits, and its rms over a sine is taken without DC and
    the fundamental.
    """
    values = _checked(values)
    vref = values["vref_v"][0]
    errors = {side: _step_errors(values[f"step_{side}_v"]) for side in ("p", "n")}

    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS - 1, 0, -1)) & 1
    levels = bits @ errors["p"] - (1 - bits) @ errors["n"]

    phase, inputs = _sine(amplitude_dbfs, vref)
    return _ac_rms(levels[_ideal_codes(inputs, vref)], phase)


def scaled_step_errors(values, factor):
    """The parameters with each side's step errors, as step_mismatch takes them, times factor.

    For the model's SNDR under another mismatch law: the errors of one sample scale with the
    unit sigma, and the total of each side is kept.
    """
    values = _checked(values)
    scaled = dict(values)
    for side in ("p", "n"):
        steps = np.array(values[f"step_{side}_v"])
        scaled[f"step_{side}_v"] = list(steps + (factor - 1) * _step_errors(steps))
    return _checked(scaled)


def ktc(values):
    """kT/C of both sides, differential."""
    values = _checked(values)
    kelvin = values["temp_c"][0] + 273.15
    return math.sqrt(BOLTZMANN * kelvin * (1 / values["ctot_p_f"][0] + 1 / values["ctot_n_f"][0]))


def sampler_distortion(sampler_sndr_db, amplitude_dbfs=-1.0, vref=1.2):
    sampler_sndr_db = _number("sampler_sndr_db", sampler_sndr_db)
    return signal_rms(amplitude_dbfs, vref) * 10 ** (-sampler_sndr_db / 20)


def hold_droop(droop_lsb, vref=1.2):
    """Hold droop taken as an error spread evenly from zero to its span, droop / sqrt(3) rms.

    The mean of that error is kept in the figure, so it is twice the rms without DC. Either
    sign of droop gives the same figure.
    """
    droop_lsb = _number("droop_lsb", droop_lsb)
    return abs(droop_lsb) * lsb(vref) / math.sqrt(3)


# SAR TRANSFER OVER A SINE

def _sine(amplitude_dbfs, vref, samples=SAMPLES, dithers=DITHERS):
    """Phases, and one row of inputs for each DC step across one LSB.

    The quantisation error of one sine depends on where its amplitude falls between
    transitions. The DC steps average that out, so that a small added error is not lost in it.
    """
    amplitude_dbfs = _number("amplitude_dbfs", amplitude_dbfs)
    phase = 2 * np.pi * (np.arange(samples) + 0.5) / samples
    steps = ((np.arange(dithers) + 0.5) / dithers - 0.5) * lsb(vref)
    return phase, vref * 10 ** (amplitude_dbfs / 20) * np.sin(phase) + steps[:, None]


def _ideal_codes(inputs, vref):
    return np.clip(np.floor(inputs / lsb(vref)) + CODES // 2, 0, CODES - 1).astype(int)


def _ac_rms(error, phase):
    """RMS without DC and the fundamental, over the last axis and then over the rows."""
    # Phases are evenly spread, so DC, sine and cosine are orthogonal.
    residue = error - error.mean(axis=-1, keepdims=True)
    for basis in (np.sin(phase), np.cos(phase)):
        residue = residue - basis * 2 * np.mean(residue * basis, axis=-1, keepdims=True)
    return math.sqrt(float(np.mean(residue ** 2)))


def sar_codes(inputs, offsets, vref=1.2):
    """Codes of an ideal SAR whose decision m has its threshold moved by offsets[m]."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.zeros(inputs.shape, dtype=int)
    for decision, offset in enumerate(offsets):
        trial = codes + 2 ** (BITS - 1 - decision)
        above = inputs >= (trial - CODES // 2) * lsb(vref) + offset
        codes = np.where(above, trial, codes)
    return codes


def sar_offset_error(offsets, vref=1.2, amplitude_dbfs=-1.0):
    """RMS error that decision offsets add to an ideal 10-bit SAR on a sine.

    The squared error without DC and the fundamental is compared with that of the same SAR
    without offsets, so the figure adds to the quantisation in a sum of squares.
    """
    offsets = np.array([_number("offset", value) for value in np.atleast_1d(offsets)])
    if offsets.size != BITS:
        raise ValueError(f"offsets need one value for each of {BITS} decisions, got {offsets.size}")
    phase, inputs = _sine(amplitude_dbfs, vref)
    centre = (np.arange(CODES) - CODES // 2 + 0.5) * lsb(vref)
    shifted = _ac_rms(centre[sar_codes(inputs, offsets, vref)] - inputs, phase)
    ideal = _ac_rms(centre[sar_codes(inputs, np.zeros(BITS), vref)] - inputs, phase)
    return math.sqrt(max(shifted ** 2 - ideal ** 2, 0.0))


# BUDGET

def contributions(values, sampler_sndr_db, droop_lsb, unit_sigma, amplitude_dbfs=-1.0):
    """RMS error of each contributor in volts, differential and input-referred."""
    values = _checked(values)
    amplitude_dbfs = _number("amplitude_dbfs", amplitude_dbfs)
    vref = values["vref_v"][0]
    return {
        "quantisation": quantisation(vref),
        "comparator_noise": comparator_noise(values),
        "offset_shift": offset_shift(values, amplitude_dbfs),
        "dac_mismatch": dac_mismatch(unit_sigma, amplitude_dbfs, vref),
        "ktc": ktc(values),
        "sampler_distortion": sampler_distortion(sampler_sndr_db, amplitude_dbfs, vref),
        "hold_droop": hold_droop(droop_lsb, vref),
    }


def sndr_db(contributions, amplitude_dbfs=-1.0, vref=1.2):
    """SNDR of the sum of squares of the contributions, for a sine at amplitude_dbfs."""
    if not contributions:
        raise ValueError("no contributions to add")
    total = 0.0
    for name, value in contributions.items():
        total += _number(name, value, low=0.0) ** 2
    if total == 0:
        raise ValueError("the contributions add up to zero, so the SNDR has no bound")
    vref = _number("vref", vref)
    if vref <= 0:
        raise ValueError(f"vref must be positive, got {vref}")
    return 20 * math.log10(signal_rms(_number("amplitude_dbfs", amplitude_dbfs), vref)
                           / math.sqrt(total))


# COMMAND LINE

def _float_argument(text):
    try:
        number = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(number):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m becsar.budget",
                                     description="Error budget of the converter at one corner.")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--sampler-sndr-db", type=_float_argument, required=True)
    parser.add_argument("--droop-lsb", type=_float_argument, required=True)
    parser.add_argument("--unit-sigma", type=_float_argument, default=None,
                        help="relative sigma of one DAC unit (default: the 1 by 1 um MIM in the combined library)")
    parser.add_argument("--amplitude-dbfs", type=_float_argument, default=-1.0)
    arguments = parser.parse_args(argv)

    unit_sigma = kit_unit_sigma() if arguments.unit_sigma is None else arguments.unit_sigma
    try:
        values = params.read(arguments.params)
        parts = contributions(values, arguments.sampler_sndr_db, arguments.droop_lsb,
                              unit_sigma, arguments.amplitude_dbfs)
        sample = step_mismatch(values, arguments.amplitude_dbfs)
        total = sndr_db(parts, arguments.amplitude_dbfs, values["vref_v"][0])
    except (OSError, ValueError) as error:
        sys.exit(f"budget: {error}")

    print(f"unit_sigma_pct = {100 * unit_sigma:.4g}")
    for name, value in parts.items():
        print(f"{name}_mv = {1e3 * value:.4g}")
    # The measured steps give the mismatch of this one sample, kept out of the sum.
    print(f"step_mismatch_mv = {1e3 * sample:.4g}")
    print(f"budget_sndr_db = {total:.2f}")


if __name__ == "__main__":
    main()
