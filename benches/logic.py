"""Logic bench (command, no corners): the control logic in Icarus.

Runs, in $SIGNOFF_DIR:
  - the cocotb cases of tb/test_ctrl.py, closed around model/mulvane.py's Plant with the
    parameter sets tests/cases/plant_<corner>.json (cold start at N = 12, 14, 16 on the slow,
    typical and fast sets, standby and relock, loss of lock with fb lagging and leading, a
    search that cannot succeed, a ring that does not start, the wake's flag time-out, the
    registers);
  - the reset test tb/reset_tb.sv (every output bit 0 or 1 in reset and after the first edges).
Prints failures (cases that failed), cases (cases run), reset_unknown_bits, cpu_s. The names of
the failed cases are written to failed_cases.txt; the cocotb and Icarus logs stay in the folder.
Exits non-zero when Icarus or cocotb cannot run or a result file is missing (a case that fails
is counted, not a crash).
"""
import os
import sys
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would stand
# in for the model package: take it off, so `model` is the package at the root.
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

from model import spice  # noqa: E402
from tb import run  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases, failed = run.run_tests(folder / "cocotb")
    (folder / "failed_cases.txt").write_text("".join(n + "\n" for n in failed))
    unknown = run.run_reset(folder / "reset")
    spice.emit("failures", len(failed), "%d")
    spice.emit("cases", cases, "%d")
    spice.emit("reset_unknown_bits", unknown, "%d")
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:      # a tool that cannot run, a missing result: the bench fails
        sys.stderr.write("logic bench stopped: %s\n" % e)
        sys.exit(1)
