"""CI's table of bench CPU and wall time (.ci/times.py) on run folders made here."""
import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("ci_times", ROOT / ".ci" / "times.py")
times = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(times)


def _run(folder, rel, log_text, t0, t1):
    d = folder / rel
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("cd . && true\n")
    (d / "command.log").write_text(log_text)
    os.utime(d / "command.log.cmd", (t0, t0))
    os.utime(d / "command.log", (t1, t1))


def test_cpu_and_wall_per_run_and_bench(tmp_path, capsys):
    _run(tmp_path, "spec/wake/tt", "a = 1\ncpu_s = 10.0\ncpu_s = 412.5\n", 1000, 1300)
    _run(tmp_path, "spec/wake/fast", "cpu_s = 500\n", 1000, 1600)
    _run(tmp_path, "spec/ring/tt", "f = 1\n", 1000, 1050)     # stopped: no cpu_s
    rs = {r: (c, w) for r, c, w in times.runs(tmp_path)}
    assert rs["spec/wake/tt"] == (412.5, 300)       # the last cpu_s line
    assert rs["spec/wake/fast"] == (500.0, 600)
    assert rs["spec/ring/tt"] == (None, 50)
    assert times.main(["times", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "spec/wake" in out and "912" in out       # 412.5 + 500, rounded half to even
    assert "(1 run(s) without cpu_s)" in out
    assert "all runs" in out


def test_no_run_fails(tmp_path, capsys):
    assert times.main(["times", str(tmp_path)]) == 1
    assert "no bench run" in capsys.readouterr().out
