"""Time interval error of the output under the stated supply ripple (10 mV peak to peak on vdd),
peak to peak, against the ripple's frequency, closed loop, at each corner; with the output's
error with the loop open (dashed) and the 2 ps row.

Generator of doc/plots/ripple_tie.png (a generated file: rerun this script to remake it).
Usage:
  python3 benches/plot_ripple.py OUT.png "title naming the runs" CORNER=COMMAND_LOG ...
COMMAND_LOG is the ripple bench's command.log at that corner (its `name = number` lines).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLORS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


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


def series(fig, what):
    """[(fm in MHz, value)] of ripple_<what>_<f>mhz, rising in fm; ValueError if none."""
    pts = []
    for k, v in fig.items():
        m = re.fullmatch(r"ripple_%s_([0-9.]+)mhz" % re.escape(what), k)
        if m:
            pts.append((float(m.group(1)), v))
    if not pts:
        raise ValueError("no ripple_%s_* figures" % what)
    return sorted(pts)


def main(out, title, runs):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner, path in runs:
        f = figures(path)
        col = COLORS.get(corner, None)
        x, y = zip(*series(f, "tie_pp_ps"))
        ax.plot(x, y, marker="o", color=col, label="%s, closed loop" % corner)
        x, y = zip(*series(f, "open_pp_ps"))
        ax.plot(x, y, ls="--", marker=".", color=col, alpha=0.6, label="%s, loop open" % corner)
    ax.axhline(2.0, color="k", lw=1, ls=":", label="row: 2 ps")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_yticks([1, 2, 5, 10, 20, 50, 100])
    ax.set_yticklabels(["1", "2", "5", "10", "20", "50", "100"])
    ax.set_ylim(1, 100)
    ax.set_xlabel("ripple frequency (MHz); 1 MHz quasi-static")
    ax.set_ylabel("output TIE, peak to peak (ps)")
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], [a.split("=", 1) for a in sys.argv[3:]])
