"""Lock transient of a loop-bench run: phase error at each reference edge of the settling run
(the IP's detector, pump and filter as transistors, the oscillator and dividers behavioural;
benches/loop.py), the model on the same sequence, and the control voltage.

Generator of doc/plots/lock_<corner>.png (generated files: rerun this script to remake them).
Usage:
  python3 benches/plot_loop.py OUT.png RUN_DIR "title naming the run"
RUN_DIR is the loop bench's run folder: phase_err.csv written by benches/loop.py (columns
t_ref_s, phase_err_s, vctrl_v and model_err_s, of the settling run).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(out, run_dir, title):
    p = Path(run_dir) / "phase_err.csv"
    a = np.loadtxt(p, delimiter=",", ndmin=2)
    if a.shape[0] < 11 or a.shape[1] < 3:
        raise SystemExit("%s: too few cycles or columns" % p)
    t, err, vc = a[:, 0] * 1e9, a[:, 1] * 1e12, a[:, 2]
    fig, ax = plt.subplots(figsize=(5.6, 3.2))
    ax.plot(t, err, marker=".", lw=1, label="settling run")
    if a.shape[1] > 3:
        ax.plot(t, a[:, 3] * 1e12, marker="x", ms=3, lw=0.8, label="model (Plant)")
    ax.axhspan(-20, 20, color="0.9", zorder=0, label="row: |error| <= 20 ps")
    ax.axvline(t[-10], color="0.5", ls="--", lw=0.8, label="last ten cycles")
    ax.set_xlabel("reference edge (ns)")
    ax.set_ylabel("phase error, fb lags + (ps)")
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3)
    ax2 = ax.twinx()
    ax2.plot(t, vc * 1e3, color="tab:red", lw=0.8, alpha=0.6)
    ax2.set_ylabel("vctrl (mV)", color="tab:red", fontsize=8)
    ax2.tick_params(axis="y", labelsize=7, colors="tab:red")
    ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
