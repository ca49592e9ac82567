"""Wake bench: regulator + ring started from rest, ring released after vring is up, one corner.

Run from the repo root (env PYTHONPATH=. python3 benches/wake.py) by signoff at a corner. Each
case is a deck of benches/vco.py started with every node at 0 V (`uic`) and every enable low;
the bias and the regulator are enabled at T_EN, the ring's en is released at T_RING, when the
control logic would (vring within 50 mV of vctrl = 0.40 V, the regulator's offset under
mismatch, and settled to 5 mV over the last 5 ns; checked here, else the bench fails). Cases: every band
nominal, and bands 0 and 7 with each of SEEDS fixed mismatch seeds (delvtrand per transistor
of ring, regulator, bias and buffers, normal with 15 mV sigma, applied with ngspice `alter`).

A cycle of p0 counts as full swing when p0 goes above 80 % and below 20 % of vring within it
(between rising crossings of vring/2). A case is latched when fewer than 10 full-swing cycles
follow the release within the run.

Prints, each as `name = number`:
  latched_cases   cases that did not reach 10 full-swing cycles
  time_ns         worst time from the ring en pin crossing vdd/2 to the end of the 10th
                  full-swing cycle of p0, over the cases that did
  cases           cases run
"""
import sys

import numpy as np

from model import spice, measure
from benches import vco, buffer

VCTRL = 0.40
T_EN = 1e-9
T_RING = 40e-9
T_AFTER = 8e-9
SEEDS = (1, 2)
SEED_BANDS = (0, 7)
CYCLES = 10
VRING_TOL = 0.050        # vring is up: within 50 mV of vctrl (regulator offset under mismatch)
VRING_SETTLE = 0.005     # and moved less than 5 mV in the last 5 ns


def case(c, folder, band, seed):
    name = "wake_b%d_s%d" % (band, seed)
    alters = buffer.mismatch(c, seed) if seed else ""
    tstop = T_RING + T_AFTER
    sub = folder / name
    spice.run(vco.deck(c, VCTRL, band, tstop, alters, probes=("p0", "n0", "vring", "ring_en"),
                       ring_en=[(0, 0), (T_RING, 1)], en=[(0, 0), (T_EN, 1)], start_ops=False),
              sub, name)
    t, p0, n0, vring, pin = spice.read_wrdata(sub / "wave.dat", 4)
    if t[-1] < tstop * (1 - 1e-6) - vco.STEP:
        raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
    rel = measure.edges(t, pin, c["vdd"] / 2, True)
    if len(rel) != 1:
        raise vco.BenchError("%s: ring en pin rose %d times" % (name, len(rel)))
    t0 = rel[0]
    k = np.searchsorted(t, t0)
    k5 = np.searchsorted(t, t0 - 5e-9)
    if abs(vring[k] - vring[k5]) > VRING_SETTLE or abs(vring[k] - VCTRL) > VRING_TOL:
        raise vco.BenchError("%s: vring %.3f V at release (%.3f V 5 ns before): not up"
                             % (name, vring[k], vring[k5]))
    vr = float(np.mean(vring[t > t0]))
    e = measure.edges(t, p0, vr / 2, True)
    e = e[e > t0]
    full = 0
    for a, b in zip(e[:-1], e[1:]):
        w = (t >= a) & (t <= b)
        if np.max(p0[w]) >= 0.8 * vr and np.min(p0[w]) <= 0.2 * vr:
            full += 1
            if full == CYCLES:
                return b - t0
    return None


def main():
    c = spice.corner()
    folder = c["dir"] / "wake"
    cases = [(b, 0) for b in range(8)] + [(b, s) for s in SEEDS for b in SEED_BANDS]
    latched, times = 0, []
    for band, seed in cases:
        tw = case(c, folder, band, seed)
        if tw is None:
            latched += 1
        else:
            times.append(tw)
    spice.emit("latched_cases", latched, "%d")
    spice.emit("cases", len(cases), "%d")
    if not times:
        raise vco.BenchError("no case woke: no wake time")
    spice.emit("time_ns", max(times) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("wake bench failed: %s\n" % e)
        sys.exit(1)
