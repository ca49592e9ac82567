"""Print each bench run's CPU beside its wall time, from a sign-off output folder.

    python3 .ci/times.py [FOLDER]        (default build/signoff/mulvane)

Every run of a command bench leaves a folder holding command.log.cmd (written when the run
starts) and command.log (the bench's output, written to its end); the bench prints its own CPU
as `cpu_s = N`, its last such line. Wall time is command.log's last write less
command.log.cmd's. A run whose log has no cpu_s line (it stopped, or it is no command bench)
reads '-' for CPU. Rows: one a run (the path under FOLDER, e.g. spec/wake/tt), then the sum a
bench over its runs, then the sum of all runs, all in seconds. Exits 1 when FOLDER holds no run.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$")


def runs(folder):
    """[(relative path, cpu_s or None, wall_s)] for every run folder under FOLDER."""
    out = []
    for log in sorted(Path(folder).rglob("command.log")):
        cmd = log.with_name("command.log.cmd")
        if not cmd.exists():
            continue
        cpu = None
        for line in log.read_text(errors="replace").splitlines():
            m = CPU.match(line.strip())
            if m:
                cpu = float(m.group(1))
        wall = log.stat().st_mtime - cmd.stat().st_mtime
        out.append((str(log.parent.relative_to(folder)), cpu, wall))
    return out


def bench_of(rel):
    """The bench's key of a run path: its path less the last part (the corner)."""
    parts = rel.split("/")
    return "/".join(parts[:-1]) if len(parts) > 1 else rel


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/mulvane")
    rs = runs(folder)
    if not rs:
        print(f"times: no bench run under {folder}")
        return 1
    print(f"== bench runs under {folder}: CPU (cpu_s printed by the bench) and wall time, s")
    print(f"{'run':<44} {'cpu_s':>9} {'wall_s':>9}")
    for rel, cpu, wall in rs:
        print(f"{rel:<44} {'-' if cpu is None else f'{cpu:.0f}':>9} {wall:>9.0f}")
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for rel, cpu, wall in rs:
        s = sums[bench_of(rel)]
        s[0] += cpu or 0.0
        s[1] += wall
        s[2] += cpu is None
    print(f"== by bench, summed over its runs (runs without cpu_s counted as 0 CPU)")
    print(f"{'bench':<44} {'cpu_s':>9} {'wall_s':>9}")
    for b, (cpu, wall, miss) in sorted(sums.items(), key=lambda kv: -kv[1][0]):
        note = f"  ({miss} run(s) without cpu_s)" if miss else ""
        print(f"{b:<44} {cpu:>9.0f} {wall:>9.0f}{note}")
    tot_cpu = sum(c or 0.0 for _, c, _ in rs)
    tot_wall = sum(w for _, _, w in rs)
    print(f"{'all runs':<44} {tot_cpu:>9.0f} {tot_wall:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
