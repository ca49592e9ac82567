"""Buffer bench: output swing and duty cycle of the level-restoring buffer driven by the ring.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/buffer.py). Decks of
benches/vco.py (bias, regulator, ring, output buffer into 20 fF each side, divider buffer into
the div2 clock stand-in), one after another in $SIGNOFF_DIR.

- Swing: outp of the output buffer at (vctrl, band) = (0.30 V, 0), (0.40 V, 3), (0.50 V, 7),
  the smallest ring swing and the highest frequency. Per cycle, max - min of outp; the least.
- Duty: outp's high time over its period at vdd/2, mean over the counted cycles.
- Mismatch (typical corner only): SEEDS fixed seeds; each draws delvtrand for every transistor
  of the ring, the regulator, the bias and both buffers from a normal distribution of 15 mV
  sigma (the specification's threshold offset; the kit has no mismatch models), applied with
  ngspice `alter`, at vctrl = 0.40 V, band 3.

Prints, each as `name = number`:
  swing_pct         least outp swing, % of vdd (worst of the three points)
  duty_nom_pct      outp duty cycle, nominal, at 0.40 V band 3
  duty_min_pct, duty_max_pct   over the fixed-seed mismatch run (typical corner only)
  mc_seeds          seeds run
"""
import sys

import numpy as np

from model import spice, measure
from benches import vco

POINTS = ((0.30, 0), (0.40, 3), (0.50, 7))
MC_POINT = (0.40, 3)
SEEDS = 20
SIGMA = 0.015
MC_BLOCKS = (("xring", "ring"), ("xreg", "reg"), ("xbias", "bias"), ("xbout", "buf"),
             ("xbdiv", "buf"))


def run_point(c, folder, vctrl, band, alters="", name=None):
    """(swing V, duty %, f Hz) of outp at one point."""
    name = name or "buf_v%03d_b%d" % (round(vctrl * 1000), band)
    guess = max(0.8e9, 1.0e9 + 15e9 * (vctrl - 0.30))
    tstop = vco.T_RUN + vco.SETTLE + (vco.CYCLES + 2.5) / guess
    sub = folder / name
    spice.run(vco.deck(c, vctrl, band, tstop, alters, probes=("outp", "outn")), sub, name)
    t, outp, outn = spice.read_wrdata(sub / "wave.dat", 2)
    if t[-1] < tstop * (1 - 1e-6) - vco.STEP:
        raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
    half = c["vdd"] / 2
    r = measure.edges(t, outp, half, True)
    f_ = measure.edges(t, outp, half, False)
    r = r[r >= vco.T_RUN + vco.SETTLE]
    if len(r) < 6:
        raise vco.BenchError("%s: %d rising edges of outp after settling" % (name, len(r)))
    swings, duties = [], []
    for a, b in zip(r[:-1], r[1:]):
        w = (t >= a) & (t < b)
        swings.append(np.max(outp[w]) - np.min(outp[w]))
        fall = f_[(f_ > a) & (f_ < b)]
        if len(fall) != 1:
            raise vco.BenchError("%s: %d falling edges in one cycle" % (name, len(fall)))
        duties.append((fall[0] - a) / (b - a))
    f = (len(r) - 1) / (r[-1] - r[0])
    return float(min(swings)), float(np.mean(duties)) * 100, f


def mismatch(c, seed):
    rng = np.random.default_rng(seed)
    shifts = {}
    for inst, cell in MC_BLOCKS:
        for name in vco.devices(c, cell):
            shifts["%s.%s" % (inst, name)] = float(rng.normal(0.0, SIGMA))
    return vco.alter_lines(shifts)


def main():
    c = spice.corner()
    folder = c["dir"] / "buffer"
    swing = []
    duty_nom = None
    for v, band in POINTS:
        s, d, f = run_point(c, folder, v, band)
        swing.append(s)
        if (v, band) == MC_POINT:
            duty_nom = d
    spice.emit("swing_pct", min(swing) / c["vdd"] * 100)
    spice.emit("duty_nom_pct", duty_nom)
    if c["corner"] == "tt":
        duties = []
        for seed in range(1, SEEDS + 1):
            _, d, _ = run_point(c, folder, *MC_POINT, alters=mismatch(c, seed),
                                name="mc_seed%02d" % seed)
            duties.append(d)
        spice.emit("duty_min_pct", min(duties))
        spice.emit("duty_max_pct", max(duties))
        spice.emit("mc_seeds", len(duties), "%d")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("buffer bench failed: %s\n" % e)
        sys.exit(1)
