"""Tuning curves of the ring bench: f(vctrl) per band from ring_f_table.csv files, one PNG
(dashed: the corner's vmid, the middle level of the bench; shaded: 3.0 to 4.0 GHz).

Usage: python3 benches/plot_tuning.py OUT.png CORNER=path/ring_f_table.csv [...] [--run TEXT]
(--run: the run that made the tables, printed under the plots).
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(out, pairs, run=None):
    fig, axes = plt.subplots(1, len(pairs), figsize=(3.2 * len(pairs), 3.0), sharey=True)
    axes = np.atleast_1d(axes)
    for ax, pair in zip(axes, pairs):
        corner, path = pair.split("=", 1)
        a = np.genfromtxt(path, delimiter=",", names=True)
        for b in range(8):
            m = a["band"] == b
            ax.plot(a["vctrl_v"][m], a["f_ghz"][m], marker=".", lw=1, label="band %d" % b)
        levels = sorted(set(a["vctrl_v"]))
        if len(levels) == 3:                  # the ring bench's levels: 0.30 V, vmid, 0.50 V
            ax.axvline(levels[1], color="0.5", ls="--", lw=0.8)
        ax.axhspan(3.0, 4.0, color="0.9", zorder=0)
        ax.set_title("ring bench, %s" % corner, fontsize=9)
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    if run:
        fig.suptitle(run, fontsize=8, y=0.02, va="bottom")
    fig.tight_layout(rect=(0, 0.05 if run else 0, 1, 1))
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    args = sys.argv[1:]
    run = None
    if "--run" in args:
        i = args.index("--run")
        if i + 1 >= len(args):
            sys.exit(__doc__)
        run = args[i + 1]
        del args[i:i + 2]
    if len(args) < 2:
        sys.exit(__doc__)
    main(args[0], args[1:], run)
