"""Plots of the pump bench's runs: Icp against vctrl (three corners) and vctrl in lock (tt).

usage: python3 benches/pump_plots.py OUTDIR CORNER=RUNDIR [CORNER=RUNDIR ...]
RUNDIR is a pump bench run folder (the one holding pump/ramp_up, pump/lock, ...), e.g.
build/signoff/mulvane.sim.pump/spec/pump/tt. Fails on a missing or garbled run.
"""
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import spice  # noqa: E402


def icp_curve(run, name, sign):
    t, vc, c1, i1, i2 = spice.read_wrdata(Path(run) / "pump" / name / "wave.dat", 4)
    keep = t > 20e-9
    vc, cur, t = vc[keep], sign * (i1 + i2)[keep], t[keep]
    bins = np.arange(0.25, 0.65, 0.01)
    out = []
    for b in bins:
        w = np.nonzero(np.abs(vc - b) <= 0.005)[0]
        if len(w) < 3:
            out.append(np.nan)
            continue
        tw = t[w[0]:w[-1] + 1]
        out.append(np.trapezoid(cur[w[0]:w[-1] + 1], tw) / (tw[-1] - tw[0]))
    return bins, np.array(out)


def main():
    out = Path(sys.argv[1])
    runs = dict(a.split("=", 1) for a in sys.argv[2:])
    out.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, run in runs.items():
        for name, sign, style in (("ramp_up", 1, "-"), ("ramp_dn", -1, "--")):
            v, i = icp_curve(run, name, sign)
            ax.plot(v, i * 1e6, style, label="%s %s" % (corner, name[5:]))
    ax.axvspan(0.30, 0.50, color="0.92")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("pump current (uA)")
    ax.set_title("Charge pump current, held up / dn (schematic)", fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "pump_icp.png")
    if "tt" in runs:
        t, vr, vu, vd, vc, i1, i2 = spice.read_wrdata(Path(runs["tt"]) / "pump/lock/wave.dat", 6)
        w = t > t[-1] - 2 * 4e-9
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True)
        a1.plot((t[w] - t[w][0]) * 1e9, vu[w], label="up")
        a1.plot((t[w] - t[w][0]) * 1e9, vd[w], "--", label="dn")
        a1.set_ylabel("V")
        a1.legend(fontsize=7)
        a2.plot((t[w] - t[w][0]) * 1e9, (vc[w] - np.mean(vc[w])) * 1e6)
        a2.set_ylabel("vctrl - mean (uV)")
        a2.set_xlabel("ns")
        a1.set_title("In lock at tt, fb at the static phase offset (schematic)", fontsize=9)
        fig.tight_layout()
        fig.savefig(out / "pump_lock.png")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError, ValueError) as e:
        print("pump plots failed: %s" % e, file=sys.stderr)
        sys.exit(1)
