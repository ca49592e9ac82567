"""After benches/divider.sp: the figures of whole edge lists, which .meas can't give.

Run by signoff after each run of the deck, in the project's root, with $SIGNOFF_DIR holding the
deck's chains.dat (wrdata: rstb, then dclk, fb and div2's rstc of the chains N = 12, 14, 16)
and its log (run.log, with f_ring_top_ghz and ngspice's analysis time of each transient).
The clock's schedule is the deck's: 71 periods of 4 GHz from 0.68 of a period, then 24 periods
at each of STEPS times f_ring_top. Each chain is checked by benches/divider.py's check_chain
(the divide check of the model bench's chain deck): the k-th fb rise after div2's release must
follow the (k N)-th rising clock edge at div2's pin by the dividers' delay, give or take half an
input period, with no fb rise missing or extra.

Prints: count_errors (wrong divides at 4 GHz, all three N), f_div_max_ghz (highest step at which
all three N divide right), headroom_pct (f_div_max / f_ring_top - 1), cpu_s (ngspice's analysis
time of both transients plus this script's CPU).
"""
import os
import re
import sys
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from benches import divider
from model import measure, spice

NS = (12, 14, 16)
T_NOM = 250e-12            # the deck's 4 GHz segment: 71 periods from 0.68 of a period
N_NOM = 71
STEPS = (0.9, 1.0, 1.1, 1.25, 1.5, 2.0, 2.5)   # then 24 periods at each of these times f_top
STEP_PERIODS = 24
T_REL = 1e-9               # rstb's source edge
T_NOM_END = 17.1e-9        # end of the 4 GHz count cycles (the deck's idiv window)


def schedule(f_top):
    """(source rising edges, [(segment start, frequency)]) of the deck's clock."""
    steps = [(T_NOM, N_NOM)] + [(1.0 / (f_top * m), STEP_PERIODS) for m in STEPS]
    t, rises, segs = 0.68 * T_NOM, [], []
    for period, cycles in steps:
        segs.append((t, 1.0 / period))
        for _ in range(cycles):
            rises.append(t)
            t += period
    return np.array(rises), segs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    m = re.findall(r"^f_ring_top_ghz\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(m) != 1:
        raise measure.MeasureError("f_ring_top_ghz printed %d times in run.log" % len(m))
    f_top = float(m[0]) * 1e9
    cpu = [float(x) for x in re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)]
    if len(cpu) != 2:
        raise measure.MeasureError("%d analysis times in run.log, expected 2" % len(cpu))
    cols = spice.read_wrdata(folder / "chains.dat", ncols=1 + 3 * len(NS))
    t, rstb = cols[0], cols[1]
    rises, segs = schedule(f_top)
    if t[-1] < rises[-1]:
        raise spice.SpiceError("chains run stopped at %g s" % t[-1])
    vmid = vdd / 2
    rel = measure.edges(t, rstb, vmid, True)
    if len(rel) != 1:
        raise measure.MeasureError("rstb rose %d times, expected once" % len(rel))
    errors = np.zeros(len(segs), int)
    for i, n in enumerate(NS):
        clk, fb, rstc = cols[2 + 3 * i], cols[3 + 3 * i], cols[4 + 3 * i]
        # latency from the clock's source edges to div2's pin, at 4 GHz before the release
        ce = measure.edges(t, clk, vmid, True)
        ce = ce[(ce > T_REL - 10 * T_NOM) & (ce < T_REL)]
        src = rises[(rises > T_REL - 12 * T_NOM) & (rises < T_REL)]
        lat = np.median([e - src[src < e][-1] for e in ce if np.any(src < e)])
        run = measure.edges(t, rstc, vmid, False)
        if len(run) != 1:
            raise measure.MeasureError("N = %d: div2's rstc fell %d times, expected once"
                                       % (n, len(run)))
        errors += divider.check_chain(t, clk, fb, rel[0], n, segs, lat, vmid, T_NOM_END,
                                      run=run[0])[0]
    spice.emit("count_errors", int(errors[0]), "%d")
    divider.emit_headroom(errors, segs, f_top)
    spice.emit("cpu_s", sum(cpu) + spice.cpu_seconds(), "%.1f")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as e:
        print("divider post script failed: %s" % e, file=sys.stderr)
        sys.exit(1)
