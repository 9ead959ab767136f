import subprocess
from pathlib import Path

import numpy as np

from becsar import spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_logic.sv", "model/becsar_model.sv", "model/bench_clock.sv", "model/model_tb.sv"]

RECORD = 4096
SIGNAL_BIN = 1983           # near 31/64 of fs, odd so that every code phase is distinct
LEAD_IN = 2                 # conversions dropped before the record


class ModelError(RuntimeError):
    pass


def compile_model(folder):
    """Compiles the model and its testbench from the checkout's sources into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def _run(binary, arguments, codes_path, count):
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"model run failed:\n{result.stdout}{result.stderr}")
    codes = np.loadtxt(codes_path, dtype=float, ndmin=1) if Path(codes_path).is_file() else np.array([])
    if codes.size != count:
        raise ModelError(f"model wrote {codes.size} codes, {count} expected")
    return codes


def dc_codes(binary, parameter_file, levels_v, folder, noise=False, seed=1):
    """One conversion for each differential level, in order, as on the transistor bench."""
    folder = Path(folder)
    levels_path = folder / "levels.txt"
    levels_path.write_text("".join(f"{level:.9g}\n" for level in levels_v))
    codes_path = folder / "dc_codes.txt"
    arguments = [f"+params={parameter_file}", "+mode=dc", f"+levels={levels_path}", f"+out={codes_path}",
                 f"+seed={seed}"] + ([] if noise else ["+noise_off"])
    return _run(binary, arguments, codes_path, len(levels_v))


def sine_codes(binary, parameter_file, folder, seed, dbfs=-1.0):
    """A coherent record near Nyquist, with noise, after the lead-in conversions."""
    codes_path = Path(folder) / "sine_codes.txt"
    arguments = [f"+params={parameter_file}", "+mode=sine", f"+record={RECORD}", f"+bin={SIGNAL_BIN}",
                 f"+dbfs={dbfs}", f"+out={codes_path}", f"+seed={seed}"]
    codes = _run(binary, arguments, codes_path, RECORD + LEAD_IN)
    return codes[LEAD_IN:]


def sine_figures(binary, parameter_file, folder, seed):
    codes = sine_codes(binary, parameter_file, folder, seed)
    if codes.min() <= 0 or codes.max() >= 1023:
        raise ModelError(f"the record clips: codes span {codes.min():.0f} to {codes.max():.0f}")
    return spectrum.coherent(codes, signal_bin=SIGNAL_BIN)
