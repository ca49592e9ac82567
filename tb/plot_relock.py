"""Plot of a standby and relock with the logic in the loop: doc/plots/logic_relock_<corner>.png.

Runs the cocotb case standby_and_relock (tb/test_ctrl.py, the tt parameter set of
tests/cases/plant_tt.json: lock, 10 us of standby with the codes held, the logic's wake order)
and draws, from 60 ns before the wake edge to 200 ns after relock, the plant's phase error and
the logic's enables, with the wake edge and the relock point (phase error within 20 ps for good)
marked.

    python3 -m tb.plot_relock      (work files under build/logic_plot_relock)
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tb import run  # noqa: E402
from tb.plot_coldstart import traced  # noqa: E402


def main():
    d = traced("standby_and_relock", "logic_plot_relock")
    marks = d["marks_ps"]
    t_w = marks["wake"]
    lo, hi = t_w - 60e3, marks["relocked"] + 200e3
    log = [r for r in d["log"] if lo <= r["t_ps"] <= hi]
    t = [(r["t_ps"] - t_w) * 1e-3 for r in log]
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                           gridspec_kw={"height_ratios": [2, 1.6]})
    te = [ti for ti, r in zip(t, log) if r["err"] is not None]
    e = [max(-300.0, min(300.0, r["err"] * 1e12)) for r in log if r["err"] is not None]
    ax[0].plot(te, e, ".-", ms=3, lw=0.6, color="C0")
    ax[0].axhspan(-20, 20, color="C2", alpha=0.2, label="within 20 ps")
    ax[0].axvline((marks["relocked"] - t_w) * 1e-3, color="C3", lw=0.8,
                  label="relocked: %.0f ns" % ((marks["relocked"] - t_w) * 1e-3))
    ax[0].set_ylabel("fb - ref (ps)\n(clipped at 300)")
    ax[0].legend(loc="upper right", fontsize=8)
    names = ("parked", "reg_en", "ring_en", "buf_en", "div_run", "pfd_rstb", "cp_en", "locked")
    for i, n in enumerate(names):
        ax[1].step(t, [i * 1.3 + 0.9 * r[n] for r in log], where="post", lw=1)
    ax[1].set_yticks([i * 1.3 + 0.45 for i in range(len(names))])
    ax[1].set_yticklabels(names, fontsize=8)
    for a in ax:
        a.axvline(0, color="k", lw=0.6, ls=":")
    ax[1].set_xlabel("time from the wake edge w (ns): standby cleared after 10 us parked")
    fig.suptitle("Standby and relock, tt parameter set, N = 16: logic (Icarus) around the model",
                 fontsize=10)
    fig.tight_layout()
    out = run.ROOT / "doc" / "plots" / "logic_relock_tt.png"
    fig.savefig(out, dpi=90)
    return out


if __name__ == "__main__":
    print(main())
    sys.exit(0)
