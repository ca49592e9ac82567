"""Lock transient of a loop-bench run: phase error at each reference edge, and vctrl if kept.

Generator of doc/plots/lock_tt.png. Usage:
  python3 benches/plot_loop.py OUT.png RUN_DIR "title naming the run"
RUN_DIR is the loop bench's run folder (phase_err.csv written by benches/loop.py).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(out, run_dir, title):
    a = np.loadtxt(Path(run_dir) / "phase_err.csv", delimiter=",")
    t, err = a[:, 0] * 1e9, a[:, 1] * 1e12
    fig, ax = plt.subplots(figsize=(5.2, 3.0))
    ax.plot(t, err, marker=".", lw=1)
    ax.axhspan(-20, 20, color="0.9", zorder=0, label="row: |error| <= 20 ps")
    ax.axvline(t[-10], color="0.5", ls="--", lw=0.8, label="last ten cycles")
    ax.set_xlabel("reference edge (ns)")
    ax.set_ylabel("phase error, fb lags + (ps)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
