"""Wall seconds of every bench run of a sign-off run, from its run folders.

Each ngspice run is single-threaded, so its wall time is close to its CPU time on an idle
machine. The time of a deck's run is that from its deck being written to its last log being
written, and that of a command's run from its command line being written to its log.
The flow's command runs OpenROAD on two threads, so its CPU time is up to twice its wall time.
"""
import sys
from collections import defaultdict
from pathlib import Path

spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/becsar/spec")
if not spec.is_dir():
    sys.exit(f"run_times: no sign-off run folder at {spec}")

seconds = defaultdict(float)
runs = defaultdict(int)
for deck in spec.glob("*/*/run.sp"):
    logs = list(deck.parent.glob("*.log"))
    if not logs:
        sys.exit(f"run_times: {deck.parent} has no log")
    bench = deck.parent.parent.name
    seconds[bench] += max(log.stat().st_mtime for log in logs) - deck.stat().st_mtime
    runs[bench] += 1
for command in spec.glob("*/*/command.log.cmd"):
    log = command.with_name("command.log")
    if not log.is_file():
        sys.exit(f"run_times: {command.parent} has no command log")
    bench = command.parent.parent.name
    seconds[bench] += log.stat().st_mtime - command.stat().st_mtime
    runs[bench] += 1
if not runs:
    sys.exit(f"run_times: {spec} holds no bench runs")

print(f"{'bench':<12}{'runs':>6}{'minutes':>10}")
for bench in sorted(runs):
    print(f"{bench:<12}{runs[bench]:>6}{seconds[bench] / 60:>10.1f}")
print(f"{'total':<12}{sum(runs.values()):>6}{sum(seconds.values()) / 60:>10.1f}")
