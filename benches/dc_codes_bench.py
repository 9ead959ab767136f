import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import blocks, linearity, model, params, runlog  # noqa: E402

LEVELS_V = [-1.05, -0.75, -0.45, -0.15, 0.15, 0.45, 0.75, 1.05]
NEAR_FULL_SCALE_V = [1.15, -1.15]
levels = LEVELS_V + NEAR_FULL_SCALE_V

env = blocks.environment()
try:
    # TRANSISTORS
    deck = blocks.compose(blocks.ROOT / "benches/dc_codes.sp", env["header"], env["netlist"])
    log = blocks.simulate(deck, env["folder"], "transistors")
    codes = runlog.converter_codes(env["folder"] / "transistors/run.log", len(levels))
    power = {name: blocks.figure(log, name, "transistors") for name in ("vdd_power_mw", "vref_power_mw", "power_mw")}

    # MODEL WITH ITS NOISE OFF
    values = blocks.model_parameters(env)
except (blocks.SimulationError, ValueError, FileNotFoundError) as error:
    sys.exit(f"dc_codes: {error}")
parameter_file = env["folder"] / "model.params"
params.write(
    parameter_file, values,
    f"written by benches/dc_codes_bench.py from the block simulations at {env['corner']}")
binary = model.compile_model(env["folder"])
model_codes = model.dc_codes(binary, parameter_file, levels, env["folder"])

# REPORT
ideal = [linearity.ideal_code(level) for level in levels]
for level, code, modelled, expected in zip(levels, codes, model_codes, ideal):
    print(f"# {level:+.2f} V: code {code:.0f}, model {modelled:.0f}, ideal {expected}")

count = len(LEVELS_V)
dc_codes, full_scale_codes = codes[:count], codes[count:]
dc_ideal, full_scale_ideal = ideal[:count], ideal[count:]
full_scale_error = max(abs(code - expected) for code, expected in zip(full_scale_codes, full_scale_ideal))
model_diff = max(abs(code - modelled) for code, modelled in zip(dc_codes, model_codes[:count]))
print(f"max_dev_lsb = {linearity.endpoint_deviation(LEVELS_V, dc_codes):.3f}")
print(f"full_scale_clipped = {linearity.clipped(full_scale_codes)}")
print(f"full_scale_error_lsb = {full_scale_error:.0f}")
span_error = (dc_codes[-1] - dc_codes[0]) - (dc_ideal[-1] - dc_ideal[0])
print(f"span_error_lsb = {span_error:.0f}")
print(f"gain_error_pct = {100 * span_error / (dc_ideal[-1] - dc_ideal[0]):.2f}")
print(f"midscale_error_lsb = {(dc_codes[3] + dc_codes[4]) / 2 - 512:.1f}")
print(f"model_diff_lsb = {model_diff:.0f}")
for name, value in power.items():
    print(f"{name} = {value:.4f}")
