"""Phase-aligned wake of a wake-bench run: the ring's release, the dividers' release and the
first fb edges against ref, and the release against the divider clock.

Generator of doc/plots/wake_tt.png. Usage:
  env PYTHONPATH=. python3 benches/plot_wake.py OUT.png CASE_DIR "title naming the run"
CASE_DIR is one wake case's folder of the second run (e.g. .../wake/tt/wake/top_s0), whose
wave.dat benches/wake.py wrote: ref, fb, div_run, dclk, ring_en, vring, vctrl, p0, and div2's
internal reset rstc (the retimed release: it falls after a falling dclk edge).
"""
import os
import sys
from pathlib import Path

if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import spice, measure


def main(out, case_dir, title):
    t, ref, fb, rel, dclk, ren, vring, vctrl, p0, rstc = spice.read_wrdata(
        Path(case_dir) / "wave.dat", 9)
    vdd = float(np.max(ref))
    t_rel = measure.edges(t, rel, vdd / 2, True)[0]
    x = (t - t_rel) * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.0, 4.6))
    a1.plot(x, ren + 2.4, lw=0.8, label="ring_en")
    a1.plot(x, rel + 1.6, lw=0.8, label="div_run")
    a1.plot(x, ref + 0.8, lw=0.8, label="ref")
    a1.plot(x, fb, lw=0.8, label="fb")
    a1.plot(x, vring - 0.8, lw=0.8, label="vring")
    a1.plot(x, p0 - 0.8, lw=0.3, alpha=0.6, label="p0")
    a1.set_xlabel("time from the release (ns)")
    a1.set_yticks([])
    a1.legend(fontsize=6, ncol=6, loc="upper center", bbox_to_anchor=(0.5, 1.18))
    a1.grid(alpha=0.3)
    w = (x > -0.3) & (x < 0.9)
    a2.plot(x[w] * 1e3, dclk[w], lw=1, label="dclk (divider clock)")
    a2.plot(x[w] * 1e3, rel[w], lw=1, label="div_run at the dividers")
    a2.plot(x[w] * 1e3, rstc[w], lw=1, label="div2's retimed reset rstc")
    a2.axvline(0, color="0.5", ls="--", lw=0.8)
    a2.set_xlabel("time from the release (ps)")
    a2.set_ylabel("V")
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
