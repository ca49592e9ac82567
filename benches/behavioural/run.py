"""Behavioural loop: size the filter with model/loop.py, run pll.cir, measure lock.

    env PYTHONPATH=. python3 benches/behavioural/run.py [--plot doc/plots/lock_behavioural.png]

Two starts, one after the other (one ngspice at a time): the VCO 1 % slow with fb lagging
150 ps (slow_lag), and 1 % fast with fb leading 150 ps (fast_lead). For each it prints, as
`name = number`: the worst |phase error| over the last ten reference cycles, the output
frequency error over those cycles (from the VCO output's edges), the first edge's phase error,
and the time after which every |phase error| stays under 20 ps. The filter figures of
model/loop.py for the values used are printed first. Exits non-zero when a run or a measure
fails. No kit models are used; model/spice.py runs ngspice (its .spiceinit loads the kit's
OSDI library, unused here).
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model import loop, measure, spice

HERE = Path(__file__).resolve().parent
DECK = HERE / "pll.cir"

# Loop values: Kvco 15 GHz/V at N = 16, Icp 40 uA, C1 100 pF, zeta 1.5, C2 = C1/40.
KVCO, N, FREF, ICP, C1, ZETA = 15e9, 16, 250e6, 40e-6, 100e-12, 1.5
F_REG = None          # no regulator in the behavioural loop: the VCO follows vctrl at once
TSTOP, TMAX = 600e-9, 2e-12
LOCK_PS = 20.0        # the relock row's phase window, used here to time the settling

CASES = {"slow_lag": dict(f0=0.99 * N * FREF, dphi0=150e-12),
         "fast_lead": dict(f0=1.01 * N * FREF, dphi0=-150e-12)}


def deck(values, tstop, tmax):
    """pll.cir with its .param values and its tran line set."""
    text = DECK.read_text()
    for k, v in values.items():
        text, hits = re.subn(r"(?m)^\.param %s = .*$" % re.escape(k), ".param %s = %.10g" % (k, v),
                             text)
        if hits != 1:
            raise spice.SpiceError("pll.cir: .param %s found %d times" % (k, hits))
    text, hits = re.subn(r"(?m)^tran .*$", "tran 1p %.6g 0 %.6g uic" % (tstop, tmax), text)
    if hits != 1:
        raise spice.SpiceError("pll.cir: tran line found %d times" % hits)
    return text


def run_case(name, start, r, c2, folder, tstop, tmax):
    values = dict(icp=ICP, r=r, c1=C1, c2=c2, kvco=KVCO, n=N, fref=FREF, v0=0.4, **start)
    sub = folder / name
    spice.run(deck(values, tstop, tmax), sub, "pll")
    t, ref, fb, out, vctrl = spice.read_wrdata(sub / "pll.data", ncols=4)
    if t[-1] < tstop * (1 - 1e-6):
        raise spice.SpiceError("%s: run ended at %.4g s, before %.4g s" % (name, t[-1], tstop))
    r_e = measure.edges(t, ref, 0.5)
    f_e = measure.edges(t, fb, 0.5)
    period = 1 / FREF
    r_e = r_e[(r_e > f_e[0] - period / 2) & (r_e < t[-1] - period / 2)]
    err = measure.phase_errors(r_e, f_e)
    last = r_e[-11:]                                 # ten reference cycles
    worst = np.max(np.abs(err[-10:]))
    fout = measure.frequency(t, out, 0.5, t_from=last[0], t_to=last[-1])
    outside = np.nonzero(np.abs(err) >= LOCK_PS * 1e-12)[0]
    if len(outside) and outside[-1] >= len(err) - 10:
        settle = float("nan")                        # still outside in the last ten cycles
    else:
        settle = r_e[outside[-1] + 1] if len(outside) else r_e[0]
    figs = dict(phase_err_ps=worst * 1e12, fout_err_ppm=(fout / (N * FREF) - 1) * 1e6,
                phase_err_first_ps=err[0] * 1e12, settle_20ps_ns=settle * 1e9,
                vctrl_end_v=float(vctrl[-1]))
    return figs, dict(t=t, vctrl=vctrl, r_e=r_e, err=err)


def plot(path, waves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, w in waves.items():
        a.plot(w["r_e"] * 1e9, w["err"] * 1e12, ".-", ms=2, lw=0.8, label=name)
        ts = w["r_e"] - 0.5 / FREF                  # mid-cycle, between pump pulses
        b.plot(ts * 1e9, np.interp(ts, w["t"], w["vctrl"]) * 1e3, lw=0.8, label=name)
    a.axhspan(-LOCK_PS, LOCK_PS, color="0.9")
    a.set_ylabel("phase error, fb - ref (ps)")
    a.legend(fontsize=8)
    a.set_title("Behavioural loop, N = 16, Kvco 15 GHz/V (benches/behavioural)", fontsize=9)
    b.set_ylabel("vctrl mid-cycle (mV)")
    b.set_xlabel("time (ns)")
    for ax in (a, b):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default="build/behavioural", help="work folder")
    ap.add_argument("--tstop", type=float, default=TSTOP)
    ap.add_argument("--tmax", type=float, default=TMAX, help="largest time step")
    ap.add_argument("--plot", help="write the lock transient as this PNG")
    a = ap.parse_args()
    folder = Path(a.dir)
    try:
        r, c2 = loop.size(ICP, C1, KVCO, N, ZETA)
        cl = loop.closed_loop(ICP, r, C1, c2, KVCO, N, F_REG, FREF)
        spice.emit("r_ohm", r)
        spice.emit("c2_pf", c2 * 1e12)
        for k in ("bw_mhz", "peaking_db", "pm_deg", "fn_mhz"):
            spice.emit(k, cl[k])
        waves = {}
        for name, start in CASES.items():
            figs, waves[name] = run_case(name, start, r, c2, folder, a.tstop, a.tmax)
            for k, v in figs.items():
                spice.emit("%s_%s" % (name, k), v)
        if a.plot:
            plot(a.plot, waves)
    except (spice.SpiceError, measure.MeasureError, loop.LoopError) as e:
        print("behavioural loop failed: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
