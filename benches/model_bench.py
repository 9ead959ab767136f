import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from becsar import blocks, model, params  # noqa: E402

# BLOCK SIMULATIONS
env = blocks.environment()
figures = {}
try:
    values = blocks.model_parameters(env, figures)
except blocks.SimulationError as error:
    sys.exit(f"model: {error}")
print(f"vcm_held_error_mv = {figures['vcm_held_error_mv']:.3f}")

parameter_file = env["folder"] / "model.params"
params.write(
    parameter_file, values,
    f"written by benches/model_bench.py from the block simulations at {env['corner']}, sample {env['seed']}")

# LONG RECORD
# The noise seed follows the mismatch sample, so each sample has its own fixed record.
binary = model.compile_model(env["folder"])
result = model.sine_figures(binary, parameter_file, env["folder"], seed=1000 + env["seed"])
print(f"sndr_db = {result.sndr_db:.2f}")
print(f"sfdr_db = {result.sfdr_db:.2f}")
print(f"enob = {result.enob:.2f}")
