"""Bandwidth of the model at N = 16, 14 and 12 at each corner: the least and most over the
lock points the search can reach (bw_min*/bw_max* of the model bench), against the 6 to 18 MHz
window.

Generator of doc/plots/modes_bandwidth.png (a generated file: rerun this script to remake it).
Usage:
  python3 benches/plot_modes.py OUT.png "title naming the runs" CORNER=COMMAND_LOG ...
COMMAND_LOG is the model bench's command.log at that corner (its `name = number` lines).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

NS = (16, 14, 12)


def figures(path):
    """{name: value} of the `name = number` lines of a command log; ValueError if none."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    if not out:
        raise ValueError("%s: no figure lines" % path)
    return out


def spans(fig):
    """[(N, least, most)] of the bandwidth (MHz) at each N; KeyError if one is missing."""
    rows = []
    for n in NS:
        sfx = "" if n == 16 else "_n%d" % n
        rows.append((n, fig["bw_min%s_mhz" % sfx], fig["bw_max%s_mhz" % sfx]))
    return rows


def main(out, title, runs):
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.axhspan(6, 18, color="0.9", zorder=0, label="rows: 6 to 18 MHz")
    x = 0
    ticks, labels = [], []
    for corner, path in runs:
        for n, lo, hi in spans(figures(path)):
            ok = 6 <= lo and hi <= 18
            color = "tab:blue" if ok else "tab:red"
            ax.plot([x, x], [lo, hi], lw=6, solid_capstyle="butt", color=color)
            ax.plot([x, x], [lo, hi], ls="none", marker="_", ms=10, mew=2, color=color)
            ticks.append(x)
            labels.append("%s\nN=%d" % (corner.replace("_", "\n"), n))
            x += 1
        x += 0.6
    ax.set_xticks(ticks)
    ax.set_xticklabels(labels, fontsize=6)
    ax.set_ylabel("closed-loop -3 dB (MHz)")
    ax.set_title(title, fontsize=7)
    ax.grid(axis="y", alpha=0.3)
    ax.legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], [a.split("=", 1) for a in sys.argv[3:]])
