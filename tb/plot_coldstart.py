"""Plot of a cold start with the logic in the loop: doc/plots/logic_coldstart_<corner>.png.

Runs the cocotb case coldstart_n16_<corner> (tb/test_ctrl.py) on the model's Plant with
tests/cases/plant_<corner>.json, takes its period log and draws the plant's phase error, the
band and the logic's enables against time from the reset release.

    python3 -m tb.plot_coldstart [corner]      (default slow; work files under build/logic_plot)
"""
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tb import run  # noqa: E402


def traced(case, folder):
    """Run the cocotb case CASE with its trace on, in build/FOLDER; return the trace (dict)."""
    work = (run.ROOT / "build" / folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    trace = work / "trace.json"
    if trace.exists():
        trace.unlink()
    cases, failed = run.run_tests(work, [case], env={"MULVANE_TRACE": str(trace)})
    if failed or not trace.exists():
        raise SystemExit("%s did not run to its end (failed: %r)" % (case, failed))
    return json.loads(trace.read_text())


def main(corner="slow"):
    d = traced("coldstart_n16_%s" % corner, "logic_plot")
    log = d["log"]
    t = [(r["t_ps"] - d["t_release_ps"]) * 1e-6 for r in log]
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True,
                           gridspec_kw={"height_ratios": [2, 1, 1.4]})
    te = [ti for ti, r in zip(t, log) if r["err"] is not None]
    e = [max(-300.0, min(300.0, r["err"] * 1e12)) for r in log if r["err"] is not None]
    ax[0].plot(te, e, ".", ms=1.5, color="C0")
    ax[0].axhspan(-20, 20, color="C2", alpha=0.2, label="within 20 ps")
    ax[0].set_ylabel("fb - ref (ps)\n(clipped at 300)")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[1].step(t, [r["band"] for r in log], where="post", color="C1")
    ax[1].set_ylabel("band")
    ax[1].set_ylim(-0.5, 7.5)
    names = ("reg_en", "preset", "ring_en", "div_run", "pfd_rstb", "cp_en", "locked")
    for i, n in enumerate(names):
        ax[2].step(t, [i * 1.3 + 0.9 * r[n] for r in log], where="post", lw=1)
    ax[2].set_yticks([i * 1.3 + 0.45 for i in range(len(names))])
    ax[2].set_yticklabels(names, fontsize=8)
    ax[2].set_xlabel("time from reset release (us)")
    fig.suptitle("Cold start, %s parameter set, N = 16: logic (Icarus) around the model" % corner,
                 fontsize=10)
    fig.tight_layout()
    out = run.ROOT / "doc" / "plots" / ("logic_coldstart_%s.png" % corner)
    fig.savefig(out, dpi=90)
    return out


if __name__ == "__main__":
    main(*sys.argv[1:2])
