"""Tuning curves of the ring bench: f(vctrl) per band, one panel per corner, from the tuning.csv
that the ring bench leaves in its run folder ($SIGNOFF_DIR/tuning.csv): every point the bench
ran, the table's three levels and the window's decks near the lock levels.

Solid, with dots: each band at the corner's own temperature (the table and the window's decks
there); dashed, with open dots: the window's decks at the other end of -40 to 125 C, labelled
with that temperature. Dashed vertical line: the corner's vmid (the table's middle level);
shaded: 3.0 to 4.0 GHz.

Usage: python3 benches/plot_tuning.py OUT.png CORNER=path/tuning.csv [...] --run TEXT
(--run: the run that made the files, e.g. "whole run on <commit>", printed under the plots).
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    """Rows of a tuning.csv as a numpy record array (band, temp_c, vctrl_v, vring_v, f_ghz,
    deck); a file without every column fails."""
    a = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    need = ("band", "temp_c", "vctrl_v", "vring_v", "f_ghz", "deck")
    missing = [k for k in need if k not in (a.dtype.names or ())]
    if missing or a.size == 0:
        raise SystemExit("%s: not a ring bench tuning.csv (missing %s)" % (path, ", ".join(missing)
                                                                          or "rows"))
    return np.atleast_1d(a)


def main(out, pairs, run):
    fig, axes = plt.subplots(1, len(pairs), figsize=(3.4 * len(pairs), 3.2), sharey=True)
    axes = np.atleast_1d(axes)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for ax, pair in zip(axes, pairs):
        corner, path = pair.split("=", 1)
        a = read(path)
        table = a[a["deck"] == "table"]
        if table.size == 0:
            raise SystemExit("%s: no table points" % path)
        t0 = float(table["temp_c"][0])
        for b in range(8):
            col = colours[b % len(colours)]
            for t in sorted(set(a["temp_c"][a["band"] == b].tolist())):
                m = (a["band"] == b) & (a["temp_c"] == t)
                k = np.argsort(a["vctrl_v"][m])
                v, f = a["vctrl_v"][m][k], a["f_ghz"][m][k]
                if t == t0:
                    ax.plot(v, f, marker=".", lw=1, color=col, label="band %d" % b)
                else:
                    ax.plot(v, f, marker="o", mfc="none", ms=3, ls="--", lw=0.7, color=col)
                    ax.annotate("%g C" % t, (v[-1], f[-1]), fontsize=5, color=col,
                                xytext=(2, 0), textcoords="offset points")
        levels = sorted(set(table["vctrl_v"].tolist()))
        if len(levels) == 3:                  # 0.30 V, vmid, 0.50 V
            ax.axvline(levels[1], color="0.5", ls="--", lw=0.8)
        ax.axhspan(3.0, 4.0, color="0.9", zorder=0)
        ax.set_title("ring bench, %s (%g C), %d points" % (corner, t0, a.size), fontsize=8)
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    fig.suptitle(run, fontsize=8, y=0.02, va="bottom")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    args = sys.argv[1:]
    if "--run" not in args:
        sys.exit(__doc__)
    i = args.index("--run")
    if i + 1 >= len(args):
        sys.exit(__doc__)
    run = args[i + 1]
    del args[i:i + 2]
    if len(args) < 2 or not all("=" in p for p in args[1:]):
        sys.exit(__doc__)
    main(args[0], args[1:], run)
