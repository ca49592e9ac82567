"""Build and run the logic's benches in Icarus: the cocotb cases around the plant, the reset
test, and the cases the model bench asks for (run_cases).

Every simulator and cocotb log goes to a file under the work folder; nothing here prints.

    run_tests(workdir, testcases=None, env=None) -> (cases, failed_names)   # tb/test_ctrl.py
    run_reset(workdir) -> unknown output bits                              # tb/reset_tb.sv
    run_cases(params_json_path, cases, workdir, n=16) -> {"coldstart_us": ..., "relock_ns": ...}

Each runs its simulator in a child process (python3 -m tb.run ...), so the caller's output
stays clean and its CPU time counts the child's.
"""
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "mulvane_ctrl"
TIMESCALE = ("1ns", "1ps")
RELOCK_SEEDS = list(range(9))
GUARD_S = 1800      # a guard against a hung simulator only; the cases are bounded by cycles


class BenchError(RuntimeError):
    """The bench could not run: a tool missing or failing, or a result file missing."""


def _env(extra=None):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT) + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH")
                                     else "")
    env.update(extra or {})
    return env


def _child(args, workdir, log_name, extra_env=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    with open(workdir / log_name, "w") as log:
        p = subprocess.run([sys.executable, "-m", "tb.run"] + args, cwd=ROOT,
                           env=_env(extra_env), stdout=log, stderr=subprocess.STDOUT,
                           timeout=GUARD_S)
    if p.returncode != 0:
        raise BenchError("tb.run %s exited %d (log: %s)" % (args[0], p.returncode,
                                                            workdir / log_name))


def parse_results(xml_path):
    """(cases run, names of the failed ones) from cocotb's JUnit results file."""
    xml_path = Path(xml_path)
    if not xml_path.is_file():
        raise BenchError("no results file %s" % xml_path)
    root = ET.parse(xml_path).getroot()
    cases, failed = 0, []
    for tc in root.iter("testcase"):
        cases += 1
        if tc.find("failure") is not None or tc.find("error") is not None:
            failed.append(tc.get("name"))
    if cases == 0:
        raise BenchError("no case in %s" % xml_path)
    return cases, failed


def run_tests(workdir, testcases=None, env=None, module="tb.test_ctrl"):
    workdir = Path(workdir).resolve()
    xml = workdir / "results.xml"
    if xml.exists():
        xml.unlink()
    args = ["_cocotb", str(workdir), module] + list(testcases or [])
    _child(args, workdir, "cocotb_%s.log" % module.split(".")[-1], env)
    return parse_results(xml)


def run_reset(workdir):
    workdir = Path(workdir).resolve()
    _child(["_reset", str(workdir)], workdir, "reset_run.log")
    return parse_reset((workdir / "reset.log").read_text())


def parse_reset(text):
    """reset_unknown_bits from the reset test's output; exactly one such line, with the four
    checks before it, or BenchError."""
    vals = [line.split("=", 1)[1].strip() for line in text.splitlines()
            if line.startswith("reset_unknown_bits =")]
    checks = sum(1 for line in text.splitlines() if line.startswith(("outputs ", "unknown ")))
    if len(vals) != 1 or not vals[0].isdigit() or checks != 4:
        raise BenchError("reset test output unreadable: %d result lines, %d checks"
                         % (len(vals), checks))
    return int(vals[0])


def run_cases(params_json_path, cases, workdir, n=16):
    """For the model bench: run the named cases ("coldstart", "relock") at N (12, 14 or 16)
    with that parameter set on model/mulvane.py. coldstart_us: reset release to the phase error within
    20 ps and staying (256 periods); relock_ns: 10 us of standby, the logic's wake, the wake
    edge to the phase error within 20 ps and staying, worst over the release phases the
    Plant offers: its seeds RELOCK_SEEDS (seed 0 the nominal ring start delay, the others
    drawn within the set's ring_start_spread_s). A case that never settles gives nan.
    coldstart_band: the band the cold start ended in (its record), when it ran."""
    if n not in (12, 14, 16):
        raise ValueError("run_cases: N = %r, the divider gives 12, 14 or 16" % (n,))
    workdir = Path(workdir).resolve()
    json.loads(Path(params_json_path).read_text())     # a missing or garbled set fails here
    names = {"coldstart": "model_coldstart", "relock": "model_relock"}
    unknown = [c for c in cases if c not in names]
    if unknown:
        raise ValueError("run_cases: unknown cases %r (known: %s)" % (unknown, sorted(names)))
    figures = workdir / "figures.jsonl"
    if figures.exists():
        figures.unlink()
    env = {"MULVANE_PARAMS": str(Path(params_json_path).resolve()),
           "MULVANE_FIGURES": str(figures)}
    env["MULVANE_SEEDS"] = json.dumps(RELOCK_SEEDS)
    env["MULVANE_N"] = str(n)
    n, failed = run_tests(workdir, [names[c] for c in cases], env, module="tb.test_model")
    out = {}
    recs = [json.loads(line) for line in figures.read_text().splitlines()] \
        if figures.exists() else []
    for c in cases:
        key = {"coldstart": "coldstart_us", "relock": "relock_ns"}[c]
        vals = [r[key] for r in recs if key in r and r[key] is not None]
        if names[c] in failed or not vals:
            out[key] = float("nan")     # did not settle: the caller's row fails
        else:
            out[key] = max(vals)
    bands = [r["band"] for r in recs if r.get("case") == "coldstart" and "band" in r]
    if bands:
        out["coldstart_band"] = bands[-1]
    return out


# ---- child entry points -------------------------------------------------------------------

def _cocotb(workdir, module, testcases):
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                 timescale=TIMESCALE, always=True, log_file=workdir / "build.log")
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                test_dir=workdir, results_xml=str(workdir / "results.xml"), seed=1,
                testcase=testcases or None, log_file=workdir / ("sim_%s.log" % module),
                extra_env=_env({}))


def _reset(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cmds = workdir / "reset_cmds.f"
    cmds.write_text("+timescale+%s/%s\n" % TIMESCALE)
    vvp = workdir / "reset_tb.vvp"
    with open(workdir / "reset_build.log", "w") as log:
        subprocess.run(["iverilog", "-g2012", "-f", str(cmds), "-s", "reset_tb", "-o", str(vvp),
                        str(ROOT / "tb" / "reset_tb.sv")] + [str(f) for f in RTL],
                       stdout=log, stderr=subprocess.STDOUT, check=True, timeout=GUARD_S)
    with open(workdir / "reset.log", "w") as log:
        subprocess.run(["vvp", "-n", str(vvp)], stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=GUARD_S)


if __name__ == "__main__":
    what = sys.argv[1]
    if what == "_cocotb":
        _cocotb(sys.argv[2], sys.argv[3], sys.argv[4:])
    elif what == "_reset":
        _reset(sys.argv[2])
    else:
        raise SystemExit("tb.run: unknown entry %r" % what)
