"""Quadrature outputs from a buffer bench run: outp and outq over three cycles at 0.40 V band 3
(after the buffers have settled), and the I/Q phase of the fixed seeds (mc.txt), one PNG.

Usage: python3 benches/plot_quad.py OUT.png RUN/buffer [--run TEXT]
(RUN/buffer: the bench's folder of decks, with buf_v400_b3/wave.dat and, at tt, mc.txt;
--run: the run, printed under the plots).
"""
import os
import re
import sys
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import buffer, vco
from model import measure, spice


def main(out, folder, run=None):
    folder = Path(folder)
    t, outp, outn, outq = spice.read_wrdata(folder / "buf_v400_b3" / "wave.dat", 3)
    half = 0.5 * (np.max(outp) + np.min(outp))
    r = measure.edges(t, outp, half, True)
    r = r[r >= vco.T_RUN + buffer.Q_SETTLE]
    if len(r) < 4:
        raise SystemExit("too few cycles of outp after the settling time")
    w = (t >= r[0] - 20e-12) & (t <= r[3])
    mc = folder / "mc.txt"
    seeds = []
    if mc.is_file():
        seeds = [float(m.group(1)) for m in re.finditer(r"I to Q ([-0-9.]+) deg", mc.read_text())]
    fig, axes = plt.subplots(1, 2 if seeds else 1, figsize=(7.0 if seeds else 4.0, 2.8))
    axes = np.atleast_1d(axes)
    ax = axes[0]
    ts = (t[w] - r[0]) * 1e12
    ax.plot(ts, outp[w], lw=1.2, label="outp (I)")
    ax.plot(ts, outq[w], lw=1.2, label="outq (Q)")
    ax.plot(ts, outn[w], lw=0.8, ls="--", color="0.5", label="outn")
    ax.axhline(half, color="0.7", lw=0.6)
    ax.set_xlabel("t from an outp rise (ps)")
    ax.set_ylabel("V")
    ax.set_title("0.40 V, band 3", fontsize=9)
    ax.legend(fontsize=6, loc="upper right")
    ax.grid(alpha=0.3)
    if seeds:
        ax = axes[1]
        ax.bar(range(1, len(seeds) + 1), np.array(seeds) - 90.0, color="C1")
        ax.axhspan(-3, 3, color="0.9", zorder=0)
        ax.set_xlabel("seed")
        ax.set_ylabel("I to Q - 90 (deg)")
        ax.set_title("15 mV delvtrand, fixed seeds (row: within 3)", fontsize=9)
        ax.grid(alpha=0.3)
    if run:
        fig.suptitle(run, fontsize=8, y=0.02, va="bottom")
    fig.tight_layout(rect=(0, 0.06 if run else 0, 1, 1))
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
    if len(args) != 2:
        sys.exit(__doc__)
    main(args[0], args[1], run)
