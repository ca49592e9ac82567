"""Ring bench: tuning range, band overlap, band steps and Kvco of regulator + ring + buffers.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/ring.py) at one corner.
Each point is a deck of benches/vco.py (bias, regulator, ring, both buffers under load; vctrl
through the filter's impedance), run one after another in $SIGNOFF_DIR: every band at three
levels, 0.30 V, the corner's vmid and 0.50 V (24 decks), plus one operating point of the vmid
block for the level. Each table deck counts TABLE_CYCLES = 4 cycles (the window's decks count
5), sized from the band below at the same level (band 0 from the level below), so that it stops
9 cycles after the 1.5 ns settling and counts the last 4 (see TABLE_HELD for what that
moves). Every deck's operating point goes straight to gmin stepping (OPTIONS).

vmid: the vmid block's own output at this corner (.op of analog/vmid.sp with preset = 1,
unloaded: the filter draws no DC current from it), so the steps are taken where the band search
takes its counts. Printed as vmid_v and as vmid_factor = vmid / vdd (about 0.587 at tt).

Kvco at vmid: the slope at vmid of the parabola through the three levels of the band (0.30 V,
vmid, 0.50 V). The tuning curve is concave with a near-linear slope over the window, so the
parabola's slope is its derivative there; the secant over +-100 mV would read the mean.

Prints, each as `name = number`:
  vmid_v, vmid_factor  the level of the step row and its ratio to vdd
  f_low_ghz            band 0 at vctrl = 0.30 V
  f_high_ghz           band 7 at vctrl = 0.50 V
  overlap_min_pct      least overlap of adjacent bands over the window (model/measure.overlap_pct)
  f_b{k}_lo_ghz, f_b{k}_hi_ghz   each band at 0.30 and 0.50 V
  f_b{k}_vmid_ghz      each band at vmid
  step_max_pct, step_min_pct     largest and smallest step between adjacent bands at vmid
                       (band_steps_pct), in per cent of the slower band of each pair
  kvco_b{k}_vmid_ghz_v           Kvco at vmid per band; kvco_vmid_min_ghz_v, _max_ghz_v
  band_n16, band_n12   the band the logic's search picks at vmid for N = 16 and N = 12
                       (model/mulvane.band_search_pick on the f at vmid; the search tries
                       band 0 only as a fourth trial, after bands 4, 2 and 1 all counted 64
                       or more)
  vring_err_max_mv     worst |mean vring - vctrl| while running (regulator tracking)
  outp_swing_min_pct   least outp swing over the table, % of vdd
  band_n14             the search's pick for N = 14
  window_margin_mv     least distance of the lock voltage to the window's edges (0.30, 0.50 V)
                       over N = 12, 14, 16 with the band picked at this corner's temperature and
                       vmid and held to the other end of -40 to 125 C (below)
  window_margin_n{N}_mv, lock_n{N}_v_t{T} (T = m40 for -40), dvdt_n{N}_mv_c   per N: its least
                       margin, the lock voltage at each temperature, and the lock's dv/dT
  cpu_s                CPU time of the bench and its simulators (last)
Writes ring_f_table.csv (band, vctrl, vring, f: the table at the corner's temperature) and
tuning.csv (every point the bench ran, the window's decks too: band, temperature, vctrl, vring,
f, which part of the bench ran it) in $SIGNOFF_DIR; benches/plot_tuning.py draws tuning.csv.

Window margin (design review R34, R40): the band is the search's pick at this corner's
temperature and vmid; the die then goes to the other end of -40 to 125 C (slow: 125 to -40,
fast: -40 to 125, tt: 25 to both ends) with the band held. In lock f = N x 250 MHz, so the lock
voltage at each temperature is the root of the picked band's f(v) there
(model/measure.lock_level). At the corner's temperature the curve starts from the table's three
levels; at the other temperature from no sample: the first deck is put where the lock's drift of
about -0.55 mV/C would take it, the next by Newton with the slope of the corner's curve, then by
the secant and the parabola through the samples nearest the root (the parabola through 0.30 V /
vmid / 0.50 V alone can sit 5 mV off on the flattened hot curves). A lock is taken when a deck
lies within 4 mV of the root read through it (the parabola's remaining error is then well under
1 mV); a lock outside the window is extrapolated along the slope at the window's edge, from a
deck at the edge and one 20 mV inside it, and counts as a negative margin. Decks at the other
temperature carry `.temp` after the corner's header (the last .temp is the one ngspice takes),
and every window deck's log must say "Doing analysis at TEMP" = its temperature. The samples of
a band at a temperature are shared between the N that pick it.
"""
import re
import sys
from pathlib import Path

import numpy as np

from model import spice, measure, mulvane
from benches import vco

LO, HI = 0.30, 0.50          # the control window
BANDS = range(8)
NS = (12, 14, 16)
T_ENDS = (-40.0, 125.0)      # the die's range
DVDT_GUESS = -0.55e-3        # V/C: where the first deck at the other temperature goes (only a
                             # starting point; the figure is the root of the measured curve)
TOL_V = 0.004                # a lock is taken when a deck lies this near the root read through it
EDGE_DV = 0.02               # second deck inside the edge, for the slope at an edge
MAX_DECKS = 5                # decks for one lock at one temperature, beyond the samples it shares
WINDOW_CYCLES = 5            # counted cycles of a window deck (10 before 2026-12-25), for a
                             # lock level that moves about 0.4 mV per 0.1 % of frequency
TABLE_CYCLES = 4             # counted cycles of a table deck (20 before 2026-12-24, 10 before
                             # 2026-12-25)
TABLE_HELD, WINDOW_HELD = 5.0, 4.0
                             # a deck runs CYCLES + HELD cycles (at its guess) after the 1.5 ns
                             # settling and counts its last CYCLES: 9 cycles, where vco.freq's own
                             # sizing holds CYCLES + 2.5. The first ~3 periods after the settling
                             # still carry the start's droop (0.3 to 0.8 % a period at 0.30 V) and
                             # vring still settles at slow (5.4 mV over vctrl in the first period
                             # at vmid, band 7, 1.9 mV in the 12th), so the counted cycles end
                             # where the old 10 of 12.5 read the same. The decks of the whole run
                             # on 10ffef7, recounted: every figure within 0.86 of its acceptance
                             # (vring_err_max_mv at slow, 2.617 -> 2.662 mV), about 20 % less
                             # simulated time (doc/notes/ring-cpu.md)
OPTIONS = vco.OPTIONS + " noopiter"
                             # noopiter: every deck's operating point failed its direct Newton
                             # try (100 iterations) and was found by gmin stepping; it now goes
                             # to gmin stepping at once (the same point within 6 uV, half the
                             # operating point's CPU)


def sized(cycles, held, f_guess):
    """The guess that vco.freq takes for a run of CYCLES + HELD cycles at F_GUESS (it runs
    CYCLES + 2.5 at its guess)."""
    return f_guess * (cycles + 2.5) / (cycles + held)


def vmid_level(c):
    """vmid (V) of the vmid block at this corner: .op with preset = 1, output unloaded."""
    deck = vco.header(c, "vmid operating point") + """
Vdd vdd 0 {vdd}
Vp preset 0 {vdd}
Xvmid vdd 0 preset vmid vmid
.control
op
print v(vmid)
let vmid_v = v(vmid)
echo vmid_op = $&vmid_v
echo mulvane_run_complete
.endc
.end
"""
    m = spice.run(deck, c["dir"] / "ring" / "vmid_op", "vmid_op", ("vmid_op",))
    v = m["vmid_op"]
    if not LO < v < HI:
        raise vco.BenchError("vmid %.4f V outside the control window" % v)
    return v


def band_steps_pct(f):
    """Steps between adjacent bands, in band order: (f[k+1] / f[k] - 1) x 100 for a bank whose
    frequency rises with the band. A step that is not a rise (a band out of order) fails."""
    f = np.asarray(f, float)
    if f.ndim != 1 or len(f) < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("need two or more positive band frequencies")
    s = (f[1:] / f[:-1] - 1) * 100
    if np.any(s <= 0):
        raise measure.MeasureError("bands out of order: steps %s %%" % np.round(s, 2))
    return s


def parabola_slope(x, y, x0):
    """Slope at X0 of the parabola through three points (X, Y)."""
    if len(x) != 3 or len(set(x)) != 3:
        raise measure.MeasureError("need three distinct levels")
    return float(np.polyval(np.polyder(np.polyfit(x, y, 2)), x0))


def tname(t):
    """Temperature in a figure's name: 125 -> t125, -40 -> tm40."""
    return ("tm%d" if t < 0 else "t%d") % abs(round(t))


def temp_checked(folder, name, temp):
    """Every log of the deck NAME (and its reruns) says it ran at TEMP (C)."""
    logs = sorted(Path(folder).glob(name + "*/*.log"))
    if not logs:
        raise vco.BenchError("%s: no log to read the temperature from" % name)
    for log in logs:
        got = [float(m) for m in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)",
                                             log.read_text(errors="replace"))]
        if not got or any(abs(g - temp) > 1e-6 for g in got):
            raise vco.BenchError("%s: ran at %s C, not %g C" % (log, got, temp))


class Curve:
    """Samples {v: f} of one band at one temperature, run as they are asked for."""

    def __init__(self, c, folder, band, temp, own, samples=None):
        self.c, self.folder, self.band, self.temp, self.own = c, folder, band, temp, own
        self.pts = dict(samples or {})
        self.decks = 0
        self.ran = []           # (vctrl, vring, f) of the decks this curve ran

    def has(self, v):
        return any(abs(x - v) < 5e-5 for x in self.pts)

    def f(self, v, f_guess):
        v = round(v, 4)
        if not self.has(v):
            name = "b%d_%s_v%04d" % (self.band, tname(self.temp), round(v * 1e4))
            opts = OPTIONS if self.own else OPTIONS + "\n.temp %g" % self.temp
            f, vr, _ = vco.freq(self.c, self.folder, v, self.band, name=name,
                                f_guess=sized(WINDOW_CYCLES, WINDOW_HELD, f_guess), options=opts,
                                cycles=WINDOW_CYCLES)
            self.pts[v] = f
            self.ran.append((v, vr, f))
            temp_checked(self.folder, name, self.temp)
            self.decks += 1

    def arrays(self):
        v = np.array(sorted(self.pts))
        return v, np.array([self.pts[x] for x in v])


def lock_on(curve, target, v_guess, slope_guess):
    """Lock voltage on CURVE at frequency TARGET, running decks until it is taken (see above)."""
    for run in range(MAX_DECKS + 1):
        v, f = curve.arrays()
        est = None
        if len(v) >= 2:
            try:
                est = measure.lock_level(v, f, target, LO, HI)
            except measure.MeasureError:
                if np.any(np.diff(f) <= 0):
                    raise
                # root outside samples that stop short of an edge: the end pair's secant
                j = (0, 1) if target < f[0] else (-2, -1)
                est = float(v[j[0]] + (target - f[j[0]]) * (v[j[1]] - v[j[0]])
                            / (f[j[1]] - f[j[0]]))
                end = v[0] if target < f[0] else v[-1]
                if LO <= est <= HI and abs(est - end) <= TOL_V / 4:
                    return est                  # within 1 mV of the end sample: taken
            else:
                if LO <= est <= HI and np.min(np.abs(v - est)) <= TOL_V:
                    return est
                if est < LO and v[0] <= LO and v[1] <= LO + EDGE_DV + 1e-9:
                    return est
                if est > HI and v[-1] >= HI and v[-2] >= HI - EDGE_DV - 1e-9:
                    return est
        elif len(v) == 1:
            est = float(v[0] - (f[0] - target) / slope_guess)
        else:
            est = v_guess
        if run == MAX_DECKS:
            break
        nv = min(max(est, LO), HI)
        if curve.has(nv):                   # a level already run: one EDGE_DV inwards of it
            nv = nv + EDGE_DV if nv < (LO + HI) / 2 else nv - EDGE_DV
        curve.f(nv, target)
    raise vco.BenchError("band %d at %g C: lock at %.4g GHz not taken in %d decks"
                         % (curve.band, curve.temp, target / 1e9, MAX_DECKS))


def window(c, folder, vmid, table, f_mid):
    """The window margin with the band held over the temperature ramp (module text)."""
    t0 = c["temp"]
    if t0 <= T_ENDS[0]:
        others = (T_ENDS[1],)
    elif t0 >= T_ENDS[1]:
        others = (T_ENDS[0],)
    else:
        others = T_ENDS
    curves = {}

    def curve(band, t):
        if (band, t) not in curves:
            own = t == t0
            samples = {x: table[band, x][0] for x in (LO, vmid, HI)} if own else None
            curves[band, t] = Curve(c, folder, band, t, own, samples)
        return curves[band, t]

    worst = []
    for n in NS:
        target = n * mulvane.FREF
        band = mulvane.band_search_pick(lambda b: float(f_mid[b]), n)[0]
        if n == 14:
            spice.emit("band_n14", band)
        own = curve(band, t0)
        lv = {t0: lock_on(own, target, vmid, None)}
        v3, f3 = np.array([LO, vmid, HI]), np.array([table[band, x][0] for x in (LO, vmid, HI)])
        for t in others:
            slope = parabola_slope(tuple(v3), f3, lv[t0])
            lv[t] = lock_on(curve(band, t), target, lv[t0] + DVDT_GUESS * (t - t0), slope)
        temps = sorted(lv)
        m, _ = measure.window_margin([lv[t] for t in temps], LO, HI)
        worst.append(m)
        for t in temps:
            spice.emit("lock_n%d_v_%s" % (n, tname(t)), lv[t])
        spice.emit("dvdt_n%d_mv_c" % n, (lv[temps[-1]] - lv[temps[0]]) / (temps[-1] - temps[0])
                   * 1e3)
        spice.emit("window_margin_n%d_mv" % n, m * 1e3)
    spice.emit("window_decks", sum(cv.decks for cv in curves.values()), "%d")
    spice.emit("window_margin_mv", min(worst) * 1e3)
    return [(cv.band, cv.temp) + p for cv in curves.values() for p in cv.ran]


def main():
    c = spice.corner()
    folder = c["dir"] / "ring"
    vmid = vmid_level(c)
    spice.emit("vmid_v", vmid)
    spice.emit("vmid_factor", vmid / c["vdd"])
    levels = (LO, vmid, HI)
    table = {}
    rows = ["band,vctrl_v,vring_v,f_ghz"]
    # f rises with the band and with vctrl: the band below at this level sizes each run (a low
    # guess only lengthens it, a high one runs it again), band 0 at 0.50 V the level below,
    # band 0 at vmid 0.9 of the level's default guess, under band 0 at every corner, band 0 at
    # 0.30 V vco.freq's own default there (1 GHz, a low bound)
    for i, v in enumerate(levels):
        for band in BANDS:
            if band:
                guess = table[band - 1, v][0]
            elif i == 1:
                guess = 0.9 * (1.0e9 + 15e9 * (v - LO))
            else:
                guess = table[0, levels[i - 1]][0] if i else max(0.8e9, 1.0e9 + 15e9 * (v - LO))
            table[band, v] = vco.freq(c, folder, v, band,
                                      f_guess=sized(TABLE_CYCLES, TABLE_HELD, guess),
                                      options=OPTIONS, cycles=TABLE_CYCLES)
    for band in BANDS:
        for v in levels:
            f, vr, swing = table[band, v]
            rows.append("%d,%.4f,%.5f,%.6f" % (band, v, vr, f / 1e9))
    (c["dir"] / "ring_f_table.csv").write_text("\n".join(rows) + "\n")

    f_lo = np.array([table[b, LO][0] for b in BANDS])
    f_mid = np.array([table[b, vmid][0] for b in BANDS])
    f_hi = np.array([table[b, HI][0] for b in BANDS])
    ov = measure.overlap_pct(f_lo, f_hi)
    steps = band_steps_pct(f_mid)
    spice.emit("f_low_ghz", f_lo[0] / 1e9)
    spice.emit("f_high_ghz", f_hi[7] / 1e9)
    spice.emit("overlap_min_pct", float(np.min(ov)))
    spice.emit("step_max_pct", float(np.max(steps)))
    spice.emit("step_min_pct", float(np.min(steps)))
    kv = []
    for b in BANDS:
        spice.emit("f_b%d_lo_ghz" % b, f_lo[b] / 1e9)
        spice.emit("f_b%d_vmid_ghz" % b, f_mid[b] / 1e9)
        spice.emit("f_b%d_hi_ghz" % b, f_hi[b] / 1e9)
    for b in BANDS:
        k = parabola_slope(levels, [table[b, v][0] for v in levels], vmid) / 1e9
        kv.append(k)
        spice.emit("kvco_b%d_vmid_ghz_v" % b, k)
    spice.emit("kvco_vmid_min_ghz_v", min(kv))
    spice.emit("kvco_vmid_max_ghz_v", max(kv))
    for n in (16, 12):
        spice.emit("band_n%d" % n, mulvane.band_search_pick(lambda b: float(f_mid[b]), n)[0])
    spice.emit("vring_err_max_mv", max(abs(vr - v) for (b, v), (f, vr, s) in table.items()) * 1e3)
    spice.emit("outp_swing_min_pct", min(s for (f, vr, s) in table.values()) / c["vdd"] * 100)
    ran = window(c, folder / "window", vmid, table, f_mid)
    pts = ["band,temp_c,vctrl_v,vring_v,f_ghz,deck"]
    pts += ["%d,%g,%.4f,%.5f,%.6f,table" % (b, c["temp"], v, vr, f / 1e9)
            for (b, v), (f, vr, _) in sorted(table.items())]
    pts += ["%d,%g,%.4f,%.5f,%.6f,window" % (b, t, v, vr, f / 1e9) for b, t, v, vr, f in sorted(ran)]
    (c["dir"] / "tuning.csv").write_text("\n".join(pts) + "\n")
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("ring bench failed: %s\n" % e)
        sys.exit(1)
