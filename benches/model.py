"""Model bench: fit the edge-by-edge model (model/mulvane.py) at this corner, then run it.

Run by signoff (`env PYTHONPATH=. python3 benches/model.py`, every block in cell). Block runs,
one after another, at the corner of $SIGNOFF_HEADER, each through the block benches' own deck
builders (no cache, no file shared with another bench):

  vmid      v_ctrl in preset and the preset path's resistance into C1's node (benches/preset.py
            .op decks: vmid's source, both vmid gates, the R bypass)
  search    regulator + ring + buffers (benches/vco.py freq, RING_CYCLES = 10 counted cycles
            after its 1.5 ns settling, each run sized from the points already measured) in
            the bands the logic's search
            tries (model.mulvane.band_search_pick) at vmid and at vmid -+ 25 mV (the
            regulator's offset under mismatch): the bands it can pick (design review R18: fit
            only the bands the search can reach)
  curves    each reachable band at four levels of a 25 mV grid from vmid, two each side of
            its 4 GHz point; ring_curves in v_ring = v_ctrl + reg_offset (points of the
            search's trial bands included)
  start     ring_en and buf_en released together (vco deck, the buffers on their own enable):
            the ring's first edge after the pin (ring_start_s, from the line through the
            settled dclk edges) and the buffers' recovery (buf_recover_s: first dclk edge on
            that line within 2 ps)
  pump      Icp(v_ctrl) held up and held down (benches/pump.py's ramp decks at a 1 ns
            largest step, RAMP_STEP, the servo's trim found once for both), the reset delay
            in lock (benches/pump.py's decks); tau_w and the detector's delay from three
            cycles of fb lagging 300 ps, the reset delay from the last two of three cycles in
            phase after them; standby leakage out of v_ctrl into every block on it
            (benches/preset.py .op)
  reg       the regulator's -3 dB pole with the ring running at the lock point (its tone run,
            shortened: REG_SHORT, at a 10 ps largest step: REG_STEP), and its wake
            from rest with the ring held at the reg bench's level (0.30, 0.40, 0.50 V) nearest
            the lock point (benches/reg.py)
  divider   the dividers' delay (N-th clock edge to fb) and first-edge excess at 4 GHz
            (benches/divider.py, 4 GHz step only)

The parameter set goes to $SIGNOFF_DIR/plant.json. Then the model:

  bw_mhz, peaking_db   a 2 ps ref phase step on the plant in lock at N = 16, its fb phase's
                       impulse response transformed (model.mulvane.transfer_from_step), -3 dB
                       and peak of |H|, at every reachable lock point: each band the search
                       can pick with the offset (-25, 0, +25 mV) that picks it. peaking_db is
                       the worst; bw_min_mhz and bw_max_mhz are printed, and bw_mhz is the one
                       nearer its limit (6 to 18 MHz), in ratio
  loop_bw_*, loop_peaking_*   model/loop.py's arithmetic at the same lock points (measured
                       Icp, Kvco from the ring curve, regulator pole, sampling delay), and
                       loop_nodelay_* the same without the sampling delay
  coldstart_us, relock_ns   the RTL driving the model (tb/run.py run_cases, cases coldstart
                       and relock at N = 16)
  coldstart_sched_us   the model alone under the logic's fixed timing and rules (a cross-check,
                       no RTL): reset release to the phase error staying within 20 ps
  relock_sched_ns      the model alone under the logic's fixed wake timing (a cross-check,
                       no RTL): 10 us standby with codes held, wake, until the phase error stays
                       within 20 ps, worst over release phases a few ps around the measured one
  *_n14, *_n12         the later modes, N = 14 and 12 (fit_mode, mode_rows): the same search
                       at vmid and vmid -+ 25 mV for that N, curves of its reachable bands (the
                       ring's points shared with every N), the ring's start measured again
                       at N's lock point (the dividers' delay is N = 16's: the same last
                       stages at every N), and the same figures with the
                       suffix: bw_n14_mhz, peaking_n14_db, coldstart_n14_us, relock_n14_ns, ...;
                       plant_n14.json and plant_n12.json beside plant.json
  rj_ps and sources    at slow only: model/jitter.py estimate() at the lock point of the band
                       picked at vmid, with the model's measured transfer as the loop's H/N
                       (an estimate: .noise and impulse sensitivity, see model/jitter.py)
  cpu_s                last

With MULVANE_STEPS=1 the bench prints, in place of the rows, its step proof (steps_proof): the
ramps at RAMP_STEP and at the pump bench's 0.2 ns, and the regulator's tone run at REG_STEP and
at the reg bench's 5 ps, as steps_<figure>_new / _old lines.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Run as a script (benches/model.py), Python puts benches/ first on the path, where this file
# would stand in for the model package: take it off, so `model` is the package at the root.
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import loop, measure, spice
from model import mulvane as mm
from benches import divider, drive, preset, pump, reg, vco

N = 16
NS = (16, 14, 12)                       # the divide ratios whose rows the bench prints: N = 16
                                        # first (the specification's rows), then the later modes
FREF = 250e6
F_TARGET = N * FREF
OFFSETS = (-0.025, 0.0, 0.025)         # regulator offset under mismatch (architecture, R11)
GRID = 0.025                            # control levels of the ring curves, from vmid
STEP_S = 2e-12                          # ref phase step for the transfer
T_CQ = 50e-12                           # the logic's clock-to-Q as the benches model it
START_SPREAD = 20e-12                   # release phases: a few ps around the measured start
VRING_OFF_TAU = 100e-9                  # v_ring's fall with reg_en low (assumed, not measured)
RING_VSTOP = 0.20                       # below this v_ring the model's ring stops (assumed)
BW_LIMITS = (6.0, 18.0)


RING_CYCLES = 10        # counted cycles of each ring deck (vco.freq's default is 20), passed to
                        # vco.freq as its cycles argument: against the last 20 of a 22.5-cycle
                        # run, the last 10 of a 12.5-cycle run read 0.06 to 0.11 % low at tt and
                        # 0.05 to 0.30 % high at slow (the ring's bias and the regulator still
                        # settle over the first 5 ns: doc/notes/model-cpu.md); half the CPU a deck


KVCO_MAX = 25e9          # Hz/V: above every ring slope measured near 4 GHz (6 to 14 GHz/V)
BAND_STEP_MAX = 0.15     # one band's frequency step, at most (design review R11 holds it <= 8 %)
FLOOR_MARGIN = 0.05      # below the bound: a ring run sized from it still holds its cycles
GUESS_MARGIN = 0.03      # below an estimate from the points' own slopes and band steps


class Fits:
    """Block runs at one corner, memoised inside this bench run only."""

    def __init__(self, c, folder):
        self.c = c
        self.folder = Path(folder)
        self.f = {}                        # (mV, band) -> (f, vring)
        self.log = []

    def freq(self, vctrl, band):
        key = (int(round(vctrl * 1e4)), band)
        if key not in self.f:
            f, vr, _ = vco.freq(self.c, self.folder / "ring", key[0] / 1e4, band,
                                name="f_v%04d_b%d" % key,
                                f_guess=self.f_guess(key[0] / 1e4, band), cycles=RING_CYCLES)
            self.f[key] = (f, vr)
            self.log.append("ring band %d at %.4f V: %.5f GHz, vring %.4f V"
                            % (band, key[0] / 1e4, f / 1e9, vr))
        return self.f[key]

    def f_guess(self, vctrl, band):
        """The frequency a ring run at VCTRL, BAND is sized from: an estimate from the points
        measured so far less GUESS_MARGIN, never below f_floor's bound; None (vco.freq's
        default) when nothing is measured yet. Same band, two or more points: the line through
        the two nearest levels. Otherwise the nearest measured band at the same level, times
        the band step measured between two bands at one level (else BAND_STEP_MAX's bound).
        A run too short for its cycles is run again, longer, by vco.freq; the figure counts
        the last RING_CYCLES cycles of the run either way."""
        floor = self.f_floor(vctrl, band)
        est = self.f_estimate(vctrl, band)
        if est is None:
            return floor
        return max(est * (1 - GUESS_MARGIN), floor or 0.0)

    def f_estimate(self, vctrl, band):
        """An estimate (not a bound) of the frequency at VCTRL, BAND; None when no point gives
        one (see f_guess)."""
        pts = {}
        for (mv, b), (f, _) in self.f.items():
            pts.setdefault(b, []).append((mv / 1e4, f))
        same = sorted(pts.get(band, []), key=lambda p: abs(p[0] - vctrl))
        if len(same) >= 2:
            (v0, f0), (v1, f1) = same[:2]
            if abs(v1 - v0) > 1e-6:
                return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
        at = {b: f for b, p in pts.items() for v, f in p if abs(v - vctrl) < 1e-6}
        if not at:
            return None
        ratios = []
        for v in {v for p in pts.values() for v, _ in p}:
            lv = sorted((b, f) for b, p in pts.items() for vv, f in p if abs(vv - v) < 1e-6)
            ratios += [(f1 / f0) ** (1.0 / (b1 - b0)) for (b0, f0), (b1, f1) in zip(lv, lv[1:])]
        step = float(np.median(ratios)) if ratios else None
        b_near = min(at, key=lambda b: (abs(b - band), b))
        if step is None:
            if b_near < band:
                return at[b_near]
            return at[b_near] * (1 - BAND_STEP_MAX) ** (b_near - band)
        return at[b_near] * step ** (band - b_near)

    def f_floor(self, vctrl, band):
        """A lower bound of the ring's frequency at VCTRL, BAND from the points measured so far,
        which vco.freq sizes its run from (its own default, 1 + 15 (v - 0.30) GHz, runs 20 to
        30 % longer than 10 cycles need near 4 GHz). Same band: the nearest point less a slope
        of KVCO_MAX below it; another band at the same level: 1 - BAND_STEP_MAX a band down; both
        less FLOOR_MARGIN. None (vco.freq's default) when nothing is measured yet. The figure
        does not depend on it: vco.freq counts the same cycles after the same settling, and a
        run too short for them is run again, longer."""
        bounds = []
        for (mv, b), (f, _) in self.f.items():
            v = mv / 1e4
            if b == band:
                bounds.append(f - KVCO_MAX * max(v - vctrl, 0.0))
            elif abs(v - vctrl) < 1e-6:
                bounds.append(f * (1 - BAND_STEP_MAX) ** abs(b - band) if b > band else f)
        if not bounds:
            return None
        return max(bounds) * (1 - FLOOR_MARGIN)


def fit_vmid(c, folder):
    """(vmid, r_preset): vctrl in preset and the preset path's resistance into C1's node (the
    preset bench's .op decks: vmid's source, both vmid gates, the R bypass)."""
    r_p, vmid, _ = preset.path_run(c, Path(folder))
    return vmid, r_p


def fit_ring(fits, vmid, ns=NS):
    """For each N of NS: the search at vmid and vmid -+ 25 mV; then the curves of the bands
    reachable at any N. The ring's points are the same physics at every N (a band at a level
    runs at one frequency whatever the divider does), so a point measured for one N serves
    every N that needs it (Fits memoises them). Returns (picks {N: {offset: (band, trials)}},
    reach {N: [bands]}, curves {band: [(vctrl, vring, f)]})."""
    picks, reach = {}, {}
    for n in ns:
        picks[n] = {}
        for off in OFFSETS:
            v = vmid + off
            picks[n][off] = mm.band_search_pick(lambda b: fits.freq(v, b)[0], n, FREF)
        reach[n] = sorted({b for b, _ in picks[n].values()})
    for n in ns:
        for b in reach[n]:
            fit_curve(fits, vmid, b, n * FREF)
    curves = {}
    for (mv, b), (f, vr) in sorted(fits.f.items()):
        curves.setdefault(b, []).append((mv / 1e4, vr, f))
    return picks, reach, curves


def fit_curve(fits, vmid, b, target):
    """Band B at four levels on a 25 mV grid from vmid around its TARGET point (two each
    side): the lock point is estimated from the points so far, measured, and estimated again."""
    for _ in range(4):
        pts = sorted((mv / 1e4, f) for (mv, bb), (f, _) in fits.f.items() if bb == b)
        v_l = lock_estimate(pts, vmid, target=target)
        g0 = vmid + GRID * math.floor((v_l - vmid) / GRID + 1e-9)
        want = [g0 + GRID * j for j in (-1, 0, 1, 2)]
        missing = [v for v in want if (int(round(v * 1e4)), b) not in fits.f]
        if not missing:
            return
        for v in missing:
            fits.freq(v, b)
    raise vco.BenchError("band %d: the %.2f GHz point moved on every refit"
                         % (b, target / 1e9))


def lock_estimate(pts, vmid, span=0.15, target=F_TARGET):
    """v_ctrl where f = TARGET (4 GHz) from (v, f) points, linear between the two that
    straddle it or extended from the nearest two; one point: a 10 GHz/V slope. Kept within
    vmid -+ SPAN."""
    if not pts:
        raise vco.BenchError("no ring points for a lock estimate")
    if len(pts) == 1:
        v = pts[0][0] + (target - pts[0][1]) / 10e9
    else:
        k = 0
        while k < len(pts) - 2 and pts[k + 1][1] < target:
            k += 1
        (v0, f0), (v1, f1) = pts[k], pts[k + 1]
        if f1 <= f0:
            raise vco.BenchError("ring frequency does not rise with v_ctrl")
        v = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return min(max(v, vmid - span), vmid + span)


def start_deck(c, vctrl, band, tstop, step=vco.STEP):
    """vco.deck with the buffers on their own enable, released with the ring at vco.T_RUN."""
    d = vco.deck(c, vctrl, band, tstop, probes=("dclk", "ring_en", "buf_en"), step=step)
    for inst in ("Xbout vdd 0 en ", "Xbdiv vdd 0 en "):
        if inst not in d:
            raise vco.BenchError("vco deck changed: %r not found" % inst)
        d = d.replace(inst, inst.replace(" en ", " buf_en "))
    ctl = drive.ctrl("buf_en", [(0, 0), (vco.T_RUN, 1)])
    d = d.replace("Xbias vdd 0 en", ctl + "Xbias vdd 0 en", 1)
    # 1 TOhm from every node to ground (0.4 pA at 0.4 V): with the ring held and both buffers
    # parked, Newton and all three of ngspice's homotopies ran to NaN at fast (band 3, 0.427 V)
    # though the operating point is well defined (the same deck with the shunt, and with the
    # kit's extracted inverters as drivers, agree within 0.4 uV on every node): a numerical
    # stop, mended here only (doc/notes/model-fast-start-op.md)
    opt = ".option method=trap reltol=1e-4"
    if d.count(opt) != 1:
        raise vco.BenchError("vco deck changed: %r not found once" % opt)
    return d.replace(opt, opt + " rshunt=1e12")


def fit_start(c, folder, vctrl, band, step=vco.STEP):
    """(ring_start_s, buf_recover_s, f) from a release of the ring and buffers together, at a
    largest time step STEP (the loop bench takes its transistor run's)."""
    tstop = vco.T_RUN + 12e-9
    sub = Path(folder) / "start"
    spice.run(start_deck(c, vctrl, band, tstop, step), sub, "start")
    t, dclk, ren, ben = spice.read_wrdata(sub / "wave.dat", 3)
    if t[-1] < tstop * (1 - 1e-6) - step:
        raise vco.BenchError("start: run stopped at %g s" % t[-1])
    h = c["vdd"] / 2
    rel = measure.edges(t, ren, h, True)
    if len(rel) != 1:
        raise vco.BenchError("start: ring en pin rose %d times" % len(rel))
    e = measure.edges(t, dclk, h, True)
    return start_from_edges(rel[0], e)


def start_from_edges(rel, e):
    """(ring_start_s, buf_recover_s, f) from the release time REL and the dclk rising edges E.

    A line through the last 20 edges gives the settled period and phase; ring_start_s is the
    line's first edge after REL, less REL (the ring's phase as if it had run settled from its
    start); buf_recover_s is the first edge from which every edge lies within 2 ps of the line,
    less REL and half a period (the model's divider sees edges from there on)."""
    e = np.asarray(e, float)
    e = e[e > rel]
    if len(e) < 30:
        raise vco.BenchError("start: %d dclk edges after the release" % len(e))
    tail = e[-20:]
    per, t0 = np.polyfit(np.arange(len(tail)), tail, 1)
    if not per > 0:
        raise vco.BenchError("start: dclk edges do not advance")
    idx = np.round((e - t0) / per)
    if np.any(np.diff(idx) < 1):
        raise vco.BenchError("start: two dclk edges within one period")
    resid = e - (t0 + idx * per)
    off_line = np.nonzero(np.abs(resid) > 2e-12)[0]
    first_good = (off_line[-1] + 1) if len(off_line) else 0
    if first_good >= len(e) - 20:
        raise vco.BenchError("start: dclk edges never settle on a line")
    m0 = math.ceil((rel - t0) / per)
    t_first = t0 + m0 * per
    return t_first - rel, max(e[first_good] - rel - per / 2, 0.0), 1 / per


def standby_leak(c, folder):
    """Current out of v_ctrl in standby into every block on it (pump, filter gates,
    regulator's input): the preset bench's standby .op, v_ctrl held at 0.40 V. At fast its
    operating point can fail on nodes left floating in standby; it is then solved once more
    with 1 TOhm from every node to ground (0.4 pA at 0.40 V, about a thousandth of the
    leakage), as the preset bench's own droop run does (doc/notes/model-fast-leak-op.md)."""
    try:
        total, _, _, _ = preset.leak_run(c, Path(folder))
        return total
    except spice.SpiceError:
        pass
    control = """op
let l_cp = i(vam_cp)
let l_lpf = i(vam_lpf)
let l_reg = i(vam_reg)
print l_cp l_lpf l_reg"""
    waves = {"preset": 0, "reg_en": 0, "cp_en": 0}
    m = spice.run(preset.deck(c, "leak", waves, "Vhold vctrl 0 %g" % preset.V_LEAK, control,
                              options="method=gear chgtol=1e-17 rshunt=1e12"),
                  Path(folder) / "leak_rshunt", "leak_rshunt", ("l_cp", "l_lpf", "l_reg"))
    return m["l_cp"] + m["l_lpf"] + m["l_reg"]


def pfd_timing(c, cycles=5, lag=300e-12):
    """(tau_w, t_pfd): ref pin to the flag clock refd, and ref pin to up, medians over CYCLES
    cycles of fb lagging by LAG (the pump bench's wide case)."""
    return pfd_lock_timing(c, cycles, lag, 0)[:2]


def pfd_lock_timing(c, cycles=5, lag=300e-12, lock_cycles=4):
    """(tau_w, t_pfd, t_rst): tau_w and t_pfd as pfd_timing() from CYCLES cycles of fb lagging
    by LAG; then LOCK_CYCLES cycles of fb in phase with ref (a loop in lock), whose last
    LOCK_CYCLES - 1 give t_rst, the up/dn overlap (the reset delay: later rise to earlier
    fall, as the pump bench's lock run reads it). With LOCK_CYCLES = 0, t_rst is None and the
    deck is pfd_timing()'s."""
    t0, T = 2e-9, 1 / FREF
    n = cycles + lock_cycles
    ref = [p for k in range(n) for p in ((t0 + k * T, 1), (t0 + k * T + T / 2, 0))]
    fb = [(t + (lag if k < 2 * cycles else 0.0), v) for k, (t, v) in enumerate(ref)]
    waves = {"ref": ref, "fb": fb, "rstb": [(0.3e-9, 1)], "cp_en": 1, "preset": 0,
             "bias_en": 1}
    name = "model_pfd" if not lock_cycles else "model_pfd_lock"
    vec = ("v(ref)", "v(up)", "v(xpfd.refd)", "v(vctrl)") + (("v(dn)",) if lock_cycles else ())
    cols = pump.run(c, name, waves, pump.V_LOCK, t0 + (n + 0.5) * T, 10e-12, vec)
    t, vr, vu, vd = cols[:4]
    h = c["vdd"] / 2
    er = measure.edges(t, vr, h)
    lag_edges = er[er < t0 + (cycles - 0.5) * T]
    tau_w = delays(lag_edges, measure.edges(t, vd, h), T / 2)
    t_pfd = delays(lag_edges, measure.edges(t, vu, h), T / 2)
    if not lock_cycles:
        return tau_w, t_pfd, None
    vdn = cols[5]
    lock_edges = er[er > t0 + (cycles + 0.5) * T]
    t_rst = overlap(lock_edges, measure.edges(t, vu, h, True), measure.edges(t, vdn, h, True),
                    measure.edges(t, vu, h, False), measure.edges(t, vdn, h, False))
    return tau_w, t_pfd, t_rst


def overlap(ref_edges, up_rise, dn_rise, up_fall, dn_fall, near=0.5e-9):
    """Median up/dn overlap over REF_EDGES: at each, the later of the up and dn rises within
    NEAR of the edge to the earlier of their next falls. MeasureError with fewer than two."""
    up_rise, dn_rise = np.asarray(up_rise, float), np.asarray(dn_rise, float)
    up_fall, dn_fall = np.asarray(up_fall, float), np.asarray(dn_fall, float)
    ov = []
    for e in ref_edges:
        r1 = up_rise[np.abs(up_rise - e) < near]
        r2 = dn_rise[np.abs(dn_rise - e) < near]
        if len(r1) and len(r2):
            rise = max(r1[0], r2[0])
            f1, f2 = up_fall[up_fall > rise], dn_fall[dn_fall > rise]
            if len(f1) and len(f2):
                ov.append(min(f1[0], f2[0]) - rise)
    if len(ov) < 2:
        raise measure.MeasureError("fewer than two up/dn pulse pairs for the overlap")
    return float(np.median(ov))


def delays(a, b, within):
    """Median time from each edge of A to the first edge of B after it, within WITHIN."""
    b = np.asarray(b, float)
    d = [b[(b > x) & (b < x + within)][0] - x for x in a if np.any((b > x) & (b < x + within))]
    if len(d) < 3:
        raise measure.MeasureError("fewer than three edge pairs for a delay")
    return float(np.median(d))


PFD_CYCLES = 3          # cycles of fb lagging for tau_w and the detector's delay (3 medians)
PFD_LOCK_CYCLES = 3     # cycles in phase; the last two give the reset delay


RAMP_STEP = 1e-9        # largest time step of the model's pump ramps (benches/pump.py's ramp
                        # takes 0.2 ns): the held pulse charges the filter with no switching
                        # after the first 20 ns, which no bin reads; MULVANE_STEPS=1 proves it
RAMP_STEP_FINE = 0.2e-9 # benches/pump.py's own step: the ramps run again at it when a bin holds
                        # fewer than 3 samples at RAMP_STEP (a filter whose C1 is far smaller
                        # than the design's sweeps a 10 mV bin in under 3 ns: C1 at 10p read
                        # 2 samples a bin at fast, in the planted fault fault_circuit_model)


def ramp(c, sign, trim, maxstep=RAMP_STEP):
    """benches/pump.py's ramp (held up, sign +1, or held dn, -1, through the window: the same
    deck, start, stop and bins) with the servo's trim TRIM (pump.trim_at at the lock level,
    found once for both ramps) and a largest time step MAXSTEP: (vctrl bins, I in A)."""
    scale = c["rfac"] * c["cfac"]
    if sign > 0:
        waves = {"ref": [(1e-9, 1)], "fb": 0}
        v0, tstop, name = 0.19, 1.2e-6 * scale, "ramp_up"
    else:
        waves = {"ref": 0, "fb": [(1e-9, 1)]}
        v0, tstop, name = c["vdd"] - 0.03, 1.1e-6 * scale, "ramp_dn"
    waves.update(rstb=[(0.3e-9, 1)], cp_en=1, preset=0, bias_en=1)
    t, vc, i1, i2 = pump.run(c, name, waves, v0, tstop, maxstep, ("v(vctrl)",) + pump.CAPS,
                             more_ic="v(xcp.tg)=%.5f" % trim)
    return ramp_bins(c, t, vc, i1, i2, sign, name)


def ramp_bins(c, t, vc, i1, i2, sign, name):
    """A held ramp's columns (time, vctrl, the pump's two branch currents) as (vctrl bins, I in
    A) on the pump bench's 10 mV bins: the current into the filter (positive for up) after the
    pump's first edge has settled (20 ns), its mean over each bin that holds 3 samples or more,
    NaN elsewhere."""
    from benches import pump
    cur = sign * (i1 + i2)
    keep = t > 20e-9
    t, vc, cur = t[keep], vc[keep], cur[keep]
    if np.any(np.diff(vc) * sign < -2e-4):
        raise measure.MeasureError("%s: vctrl not monotonic" % name)
    bins = np.arange(0.28, min(0.56, c["vdd"] - 0.09), 0.01)
    icp = []
    for b in bins:
        w = np.nonzero(np.abs(vc - b) <= 0.005)[0]
        icp.append(pump.mean_over(t, cur, t[w[0]], t[w[-1]]) if len(w) >= 3 else np.nan)
    return bins, np.array(icp)


def fit_pump(c, folder):
    trim = pump.trim_at(c, pump.V_LOCK)
    bu, iu = ramp(c, +1, trim)
    bd, idn = ramp(c, -1, trim)
    ok = ~np.isnan(iu) & ~np.isnan(idn)
    if np.count_nonzero(ok) < 5:
        bu, iu = ramp(c, +1, trim, maxstep=RAMP_STEP_FINE)
        bd, idn = ramp(c, -1, trim, maxstep=RAMP_STEP_FINE)
        ok = ~np.isnan(iu) & ~np.isnan(idn)
    if np.count_nonzero(ok) < 5:
        raise measure.MeasureError("pump ramps cover fewer than 5 bins in both directions")
    leak = standby_leak(c, folder)
    # the detector's delays and, after them in the same deck, its reset delay in lock: three
    # cycles of each (medians; every cycle of the five and four that the defaults run read
    # within 0.3 ps of the others at tt and slow on 2a87193)
    tau_w, t_pfd, t_rst = pfd_lock_timing(c, cycles=PFD_CYCLES, lock_cycles=PFD_LOCK_CYCLES)
    return {"icp_v": [float(x) for x in bu[ok]], "icp_up_a": [float(x) for x in iu[ok]],
            "icp_dn_a": [float(x) for x in idn[ok]], "i_leak_a": float(leak),
            "tau_w_s": tau_w, "t_pfd_s": t_pfd, "t_rst_s": t_rst}


# The regulator's tone run, shortened: tones on multiples of 80 MHz (a 12.5 ns window holds
# whole periods of each), the ring released at 5 ns. The reg bench's own run (40 MHz tones,
# 25 ns window from 40 ns) costs about three times the CPU; the pole sits at 160 to 900 MHz,
# far above the lowest tone either way.
REG_SHORT = {"TONES_MHZ": (80, 160, 240, 400, 560, 800, 1040, 1200, 1600, 2000, 2400),
             "T_RING": 5e-9, "T_TONE": 7e-9, "T_W0": 15e-9, "T_W1": 27.5e-9}


REG_STEP = 10e-12       # largest time step of this bench's tone run (the reg bench's STEP is
                        # 5 ps; REG_SHORT, which the loop and ripple benches also take, keeps
                        # it): f_reg 1145.7 against 1139.8 MHz at fast on 2a87193
                        # (doc/notes/model-cpu.md); MULVANE_STEPS=1 proves it


def reg_tone_run(c, folder, vctrl, band, step=REG_STEP, name="reg"):
    """reg.ring_run cut to REG_SHORT at a largest step STEP, in FOLDER/NAME."""
    cut = dict(REG_SHORT, STEP=step)
    saved = {k: getattr(reg, k) for k in cut}
    for k, v in cut.items():
        setattr(reg, k, v)
    try:
        return reg.ring_run(c, round(vctrl, 4), band, Path(folder) / name)
    finally:
        for k, v in saved.items():
            setattr(reg, k, v)


WAKE_END = 25e-9        # end of this bench's wake runs (the reg bench's T_WAKE_END is 40 ns):
                        # from en at 1 ns, vring - vctrl stays within 5 mV after 11.1 / 15.5 /
                        # 7.6 ns at tt / slow / fast and reads the same (to 1 uV) at 25 and 40 ns;
                        # a wake not settled by 25 ns fails the run (reg.settle_time)


def wake_run(c, level, folder):
    """reg.wake_run ending at WAKE_END: the wake's settling time (s) at LEVEL, in FOLDER."""
    return reg.wake_run(c, level, Path(folder), t_end=WAKE_END)


def fit_reg(c, folder, vctrl, band):
    r = reg_tone_run(c, folder, vctrl, band)
    # the wake at the reg bench's own level nearest the lock point: at fast, a wake deck at
    # 0.446 V stopped on 'timestep too small' at a bench driver's node
    # (doc/notes/model-fast-wake-level.md)
    level = min(reg.LEVELS, key=lambda x: abs(x - vctrl))
    w = wake_run(c, level, Path(folder) / "reg")
    return r["bw"], r["track"], w


# The divider bench's chains, cut to what the model reads: the N = 16 chain alone (the three
# chains have supplies of their own and share only the clock drivers), two count cycles at 4 GHz
# (the delay is read at the first), and one 4 GHz period for the step segment (no climb).
DIV_SHORT = {"NS": (16,), "NOM_CYCLES": 2, "STEPS": (1.0,), "STEP_PERIODS": 1}


def fit_divider(c, n=N):
    """(div_delay_s, first_fb_excess_s) of N at N x 250 MHz (4 GHz at N = 16): the divider
    bench's chain deck, cut to DIV_SHORT, with the chain of N alone, clocked at the ring's
    frequency in lock at that N (the deck's nominal segment and its one step)."""
    f = n * FREF
    # the release on a whole number of periods, as the bench's 1 ns is at 4 GHz: the same
    # release phase at every N (the first-edge excess depends on it; the delay does not)
    cut = dict(DIV_SHORT, NS=(n,), F_NOM=f, T_REL=math.ceil(divider.T_REL * f - 1e-6) / f)
    saved = {k: getattr(divider, k) for k in cut}
    for k, v in cut.items():
        setattr(divider, k, v)
    try:
        res, _, _, _ = divider.run_chains(c, f, name="div_chains" if n == N else
                                          "div_chains_n%d" % n)
    finally:
        for k, v in saved.items():
            setattr(divider, k, v)
    errors, delay, d_ref = res[n][:3]
    if int(np.sum(errors)):
        raise measure.MeasureError("divider miscounts at %.1f GHz, N = %d" % (f / 1e9, n))
    return float(d_ref), float(delay - n / f)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix ('2.0k', '100p', '1e-12'); ValueError if garbled."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError("not a SPICE number: %r" % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def filter_values(c):
    """(R, C1, C2) of the loop filter as the corner's netlist has them, times rfac / cfac.

    Read from the lpf subcircuit's R1, C1 and C2 lines (`R1 vctrl c1 {2.0k*rfac}`): a value
    slip in analog/lpf.sp reaches the model."""
    text = vco._netlist_text(c)
    m = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise vco.BenchError("subcircuit lpf not found in the corner's netlist")
    out = {}
    for line in m.group(0).splitlines():
        w = line.split()
        if w and w[0].upper() in ("R1", "C1", "C2") and len(w) >= 4:
            v = re.fullmatch(r"\{\s*([^*}\s]+)\s*\*\s*(rfac|cfac)\s*\}", w[3], re.I)
            if not v:
                raise vco.BenchError("lpf %s: value %r is not {value*rfac|cfac}" % (w[0], w[3]))
            out[w[0].upper()] = spice_number(v.group(1)) * c[v.group(2).lower()]
    if sorted(out) != ["C1", "C2", "R1"]:
        raise vco.BenchError("lpf: R1, C1 and C2 not all found (%s)" % ", ".join(sorted(out)))
    return out["R1"], out["C1"], out["C2"]


def fit(c, folder, log=print):
    """Every figure the Plant needs at corner C, from block runs in FOLDER: (params, extra).

    extra holds what the parameter set does not (picks, reachable bands, figures to print)."""
    folder = Path(folder)
    cpu = StageCpu()
    vmid, r_p = fit_vmid(c, folder)
    cpu.mark("vmid")
    fits = Fits(c, folder)
    picks_n, reach_n, curves = fit_ring(fits, vmid)
    picks, reach = picks_n[N], reach_n[N]
    cpu.mark("ring")
    offs = [vr - v for b in curves for v, vr, _ in curves[b]]
    reg_off = float(np.mean(offs))
    rc = {}
    for b, pts in curves.items():
        pts = sorted(pts)
        rc[str(b)] = {"vring": [v + reg_off for v, _, _ in pts], "f": [f for _, _, f in pts],
                      "vctrl": [v for v, _, _ in pts], "vring_measured": [vr for _, vr, _ in pts]}
    band0 = picks[0.0][0]
    pl0 = mm.Plant(_params(c, vmid, r_p, reg_off, rc, None, None, None, None, None))
    v_lock = pl0.lock_vctrl(band0, N)
    start, recover, f_start = fit_start(c, folder, v_lock, band0)
    cpu.mark("start")
    pm = fit_pump(c, folder)
    cpu.mark("pump")
    f_reg, track, wake = fit_reg(c, folder, v_lock, band0)
    cpu.mark("reg")
    d_div, excess = fit_divider(c)
    cpu.mark("divider")
    params = _params(c, vmid, r_p, reg_off, rc, pm, f_reg, wake, (start, recover), d_div)
    extra = {"picks": {str(k): v for k, v in picks.items()}, "reach": reach,
             "track_v": track, "first_fb_excess_s": excess, "f_start": f_start,
             "ring_log": fits.log, "v_lock0": v_lock, "band0": band0, "cpu": cpu}
    extra["modes"] = {n: fit_mode(c, folder, params, pl0, picks_n[n], reach_n[n], n, v_lock,
                                  wake, cpu) for n in NS if n != N}
    return params, extra


def fit_mode(c, folder, params, pl0, picks, reach, n, v_lock16, wake16, cpu):
    """The parameter set at divide ratio N (14 or 12): N = 16's, with what differs at N
    measured at its own lock point. The ring's curves, the pump, the detector, the filter,
    vmid and the leakage are the same circuits at the same levels and are taken as fitted, and
    so is the dividers' delay (the N-th clock edge at div2's pin to fb: the same last stages
    at every N; the divider bench reads N = 12, 14 and 16 within 0.1 ps of each other at every
    corner, and this bench's chains of 14 and 12 at N x 250 MHz read within 0.07 ps of N = 16's
    at tt and slow on 2a87193: doc/notes/model-cpu.md). Measured again at N: the ring's start
    and the buffers' recovery at the lock point of the band the search picks at vmid (the
    ring's phase at a wake depends on its level and band), and the regulator's wake when the
    reg bench's level nearest the lock point is another than N = 16's. The regulator's pole with
    the ring running is taken from N = 16's lock point: it sits at 160 to 900 MHz, and -+30 %
    of it moves the bandwidth by under 1 % (doc/notes/model-bench-time.md)."""
    band = picks[0.0][0]
    v_lock = pl0.lock_vctrl(band, n)
    sub = Path(folder) / ("n%d" % n)
    start, recover, f_start = fit_start(c, sub, v_lock, band)
    cpu.mark("start_n%d" % n)
    lv, lv16 = (min(reg.LEVELS, key=lambda x: abs(x - v)) for v in (v_lock, v_lock16))
    wake = wake16 if lv == lv16 else wake_run(c, lv, sub / "reg")
    cpu.mark("reg_n%d" % n)
    p = dict(params, ring_start_s=start, buf_recover_s=recover, reg_wake_s=wake)
    return {"params": p, "picks": {str(k): v for k, v in picks.items()}, "reach": reach,
            "v_lock0": v_lock, "band0": band, "f_start": f_start, "wake_level_v": lv}


class StageCpu:
    """CPU seconds (this process and its finished ngspice runs) of each stage of the bench."""

    def __init__(self):
        self.t = spice.cpu_seconds()
        self.stages = []

    def mark(self, name):
        now = spice.cpu_seconds()
        self.stages.append((name, now - self.t))
        self.t = now

    def emit(self):
        for name, s in self.stages:
            spice.emit("cpu_%s_s" % name, s, "%.1f")


def _params(c, vmid, r_p, reg_off, rc, pm, f_reg, wake, start, d_div):
    """The flat parameter set; parts not yet fitted get placeholders for a first Plant (used
    only to find the lock point from the ring curves)."""
    pm = pm or {"icp_v": [0.3, 0.5], "icp_up_a": [40e-6] * 2, "icp_dn_a": [40e-6] * 2,
                "i_leak_a": 0.0, "tau_w_s": 150e-12, "t_pfd_s": 20e-12, "t_rst_s": 40e-12}
    start = start or (0.0, 0.0)
    r, c1, c2 = filter_values(c)
    return {
        "corner": c["corner"], "vdd_v": c["vdd"], "tref_s": 1 / FREF,
        "r_ohm": r, "c1_f": c1, "c2_f": c2,
        "vmid_v": vmid, "r_preset_ohm": r_p,
        "icp_v": pm["icp_v"], "icp_up_a": pm["icp_up_a"], "icp_dn_a": pm["icp_dn_a"],
        "i_leak_a": pm["i_leak_a"], "t_pfd_s": pm["t_pfd_s"], "t_rst_s": pm["t_rst_s"],
        "tau_w_s": pm["tau_w_s"],
        "f_reg_hz": f_reg or 400e6, "reg_offset_v": reg_off, "reg_wake_s": wake or 0.0,
        "vring_off_tau_s": VRING_OFF_TAU, "ring_vstop_v": RING_VSTOP,
        "ring_start_s": start[0], "ring_start_spread_s": START_SPREAD,
        "buf_recover_s": start[1], "div_delay_s": d_div or 0.0, "t_cq_s": T_CQ,
        "ring_curves": rc,
    }


def bw_nearer_limit(bw_min, bw_max, limits=BW_LIMITS):
    """Of the lowest and highest bandwidth, the one nearer (or farther outside) its limit, as a
    ratio: bw_min / low against high / bw_max (the row is a ratio window, 6 to 18 MHz)."""
    if not 0 < bw_min <= bw_max:
        raise ValueError("bandwidths must be positive, lowest first: %r, %r" % (bw_min, bw_max))
    return bw_min if bw_min / limits[0] <= limits[1] / bw_max else bw_max


def lock_points(params, picks):
    """(band, offset) of every lock point the search can reach: each band with the offset that
    picks it."""
    return sorted({(b, off) for off, (b, _) in picks.items()}, key=lambda x: (x[0], x[1]))


def transfer(params, band, off, n=N):
    """(bw_hz, peaking_db, figures of model/loop.py) of the plant in lock at BAND, OFFSET, N."""
    p = dict(params, reg_offset_extra_v=off)
    pl = mm.Plant(p)
    ctl = pl.start_locked(band, n)
    for _ in range(256):
        pl.cycle(ctl)
    ref, fb = mm.step_run(pl, ctl, STEP_S, before=64, after=2048)
    f = np.logspace(5, math.log10(100e6), 600)
    h = mm.transfer_from_step(ref, fb, STEP_S, p["tref_s"], f)
    bw, pk = mm.closed_loop_figures(f, np.abs(h))
    v = pl.lock_vctrl(band, n)
    icp = 0.5 * (pl.icp_curve_up(v) + pl.icp_curve_dn(v))
    kv = pl.kvco(band, v)
    fig = loop.closed_loop(icp, p["r_ohm"], p["c1_f"], p["c2_f"], kv, n, p["f_reg_hz"], FREF)
    nd = loop.closed_loop(icp, p["r_ohm"], p["c1_f"], p["c2_f"], kv, n, p["f_reg_hz"], None)
    tref = p["tref_s"]

    def resp(fz):
        return mm.transfer_from_step(ref, fb, STEP_S, tref, np.atleast_1d(fz))
    return bw, pk, dict(fig, vctrl=v, kvco=kv, icp=icp, nd_bw_mhz=nd["bw_mhz"],
                        nd_peaking_db=nd["peaking_db"], response=resp)


def relock_sched(params, band, phases=5, standby_cycles=2500, n=N):
    """Relock under the logic's fixed wake timing, no RTL: worst time (s) from the wake edge w
    until the phase error stays within 20 ps, over seeds 1..PHASES of the release phase."""
    worst = 0.0
    for seed in range(1, phases + 1):
        pl = mm.Plant(params, seed=seed)
        ctl = pl.start_locked(band, n)
        for _ in range(300):
            pl.cycle(ctl)
        seq = [dict(ctl, cp_en=0), dict(ctl, cp_en=0, div_run=0, pfd_rstb=0),
               dict(ctl, cp_en=0, div_run=0, pfd_rstb=0, ring_en=0, buf_en=0)]
        off = dict(seq[-1], reg_en=0)
        for c in seq:
            pl.cycle(c)
        for _ in range(standby_cycles):
            pl.cycle(off)
        # wake at edge w: reg_en; w+8 ring_en, buf_en; w+12 div_run, pfd_rstb; w+14 cp_en
        sched = ([dict(off, reg_en=1)] * 8 + [dict(seq[2], reg_en=1, ring_en=1, buf_en=1)] * 4
                 + [dict(seq[0], div_run=1, pfd_rstb=1)] * 2)
        errs = []
        for k in range(600):
            c = sched[k] if k < len(sched) else ctl
            out = pl.cycle(c)
            errs.append(out["phase_err_s"])
        bad = [k for k, e in enumerate(errs) if e is None or abs(e) > 20e-12]
        if bad and bad[-1] >= len(errs) - 50:
            raise mm.ModelError("relock (seed %d): not within 20 ps at the end" % seed)
        t = (bad[-1] + 1) * params["tref_s"] if bad else 0.0
        worst = max(worst, t)
    return worst


def search_pick(trials, w=mm.W_SEARCH):
    """The search's pick from its trials [(band, count), ...] (rtl/mulvane_search.sv, design
    review R21): the slowest tried band counting W or more, else the fastest tried band."""
    if not trials:
        raise mm.ModelError("no search trial")
    fast = [b for b, n_fb in trials if n_fb >= w]
    return min(fast) if fast else max(b for b, _ in trials)


def coldstart_sched(params, n=N, tail=400):
    """Cold start under the logic's fixed timing and rules (common interface text), no RTL: a
    cross-check of the RTL's figure. Returns (seconds from reset release until the phase error
    stays within 20 ps, picked band, trials). ModelError if it does not settle."""
    pl = mm.Plant(params)
    nsel = mm.NSEL_N.index(n)
    c = {"band": 4, "nsel": nsel, "reg_en": 1, "ring_en": 0, "buf_en": 0, "cp_en": 0,
         "preset": 1, "div_run": 0, "pfd_rstb": 0}
    errs = []

    def run(cycles):
        outs = [pl.cycle(c) for _ in range(cycles)]
        errs.extend(o["phase_err_s"] for o in outs)
        return outs

    run(252)
    c.update(ring_en=1, buf_en=1)
    run(4)
    c.update(div_run=1)
    # band 4, then -+ 2, then -+ 1; a fourth trial, band 0, only after band 1 counted 64 or
    # more as the third (rtl/mulvane_search.sv)
    band, trials = 4, []
    for step in (2, 1, 1, None):
        c["band"] = band
        run(4)
        count = sum(len(o["fb"]) for o in run(mm.W_SEARCH))
        if count == 0:
            raise mm.ModelError("cold start: a search window with no fb edge")
        trials.append((band, count))
        at_or_above = count >= mm.W_SEARCH
        if step is None or (len(trials) == 3 and not (band == 1 and at_or_above)):
            break
        band = band - step if at_or_above else band + step
    band = search_pick(trials)
    for retry in range(3):
        c.update(band=band, preset=0, pfd_rstb=1)
        run(2)
        c.update(cp_en=1)
        flags, quiet, locked = [], 0, False
        for _ in range(256):
            o = run(1)[0]
            flags.append((o["lup"], o["ldn"]))
            quiet = quiet + 1 if not (o["lup"] or o["ldn"]) else 0
            if quiet >= 64:
                locked = True
                break
        if locked:
            break
        # the sequencer's rule at the trial's end (rtl/mulvane_seq.sv): a flag in 16 of the
        # last 32 periods is persistent; one at an end band that rails is cal_fail; else one
        # steps the band (at most 2 retries); no persistent flag, or the retries used up, and
        # the loop stays closed (TRACK) until the detector sees lock
        last = flags[-32:]
        ups, dns = sum(f[0] for f in last), sum(f[1] for f in last)
        go_up = ups >= 16 and (dns < 16 or ups >= dns)
        go_dn = dns >= 16 and not go_up
        if go_up and band == 7 or go_dn and band == 0:
            raise mm.ModelError("cold start: cal_fail, band %d still rails" % band)
        if not (go_up or go_dn) or retry == 2:
            break
        band = band + (1 if go_up else -1)
        c.update(preset=1, pfd_rstb=0, cp_en=0)
        run(64)
    run(tail)
    bad = [k for k, e in enumerate(errs) if e is None or abs(e) > 20e-12]
    if bad and bad[-1] >= len(errs) - 100:
        raise mm.ModelError("cold start: phase error not within 20 ps at the end")
    return (bad[-1] + 1) * params["tref_s"] if bad else 0.0, band, trials


def steps_proof(c):
    """MULVANE_STEPS=1: in place of the rows, the step choices of this bench at their new and
    old steps, as `steps_<figure>_new = ...` and `steps_<figure>_old = ...` lines: the pump's
    ramps (Icp up and down at the pump bench's lock level, and the largest difference over the
    bins in %) at RAMP_STEP and at benches/pump.py's 0.2 ns; the regulator's tone run (its pole
    and tracking, band 4 at 0.40 V) at REG_STEP and at benches/reg.py's 5 ps."""
    e = spice.emit
    trim = pump.trim_at(c, pump.V_LOCK)
    out = {}
    for tag, step in (("new", RAMP_STEP), ("old", 0.2e-9)):
        bu, iu = ramp(c, +1, trim, step)
        bd, idn = ramp(c, -1, trim, step)
        ok = ~np.isnan(iu) & ~np.isnan(idn)
        out[tag] = (bu[ok], iu[ok], idn[ok])
        e("steps_ramp_%s_ps" % tag, step * 1e12, "%.0f")
        e("steps_icp_up_ua_%s" % tag, float(np.interp(pump.V_LOCK, bu[ok], iu[ok])) * 1e6, "%.4f")
        e("steps_icp_dn_ua_%s" % tag, float(np.interp(pump.V_LOCK, bu[ok], idn[ok])) * 1e6, "%.4f")
    # the regulator's tone run at the pump bench's lock level, band 4
    for tag, step in (("new", REG_STEP), ("old", reg.STEP)):
        r = reg_tone_run(c, c["dir"], pump.V_LOCK, 4, step, "steps_reg_" + tag)
        e("steps_reg_%s_ps" % tag, step * 1e12, "%.0f")
        e("steps_f_reg_mhz_%s" % tag, r["bw"] / 1e6, "%.1f")
        e("steps_reg_track_mv_%s" % tag, r["track"] * 1e3, "%.3f")
    (bn, un, dn), (bo, uo, do) = out["new"], out["old"]
    if len(bn) != len(bo) or np.any(np.abs(bn - bo) > 1e-9):
        raise measure.MeasureError("steps: the ramps' bins differ between the steps")
    e("steps_icp_bins", len(bn), "%d")
    e("steps_icp_maxdiff_pct", float(np.max(np.abs(np.concatenate([un / uo, dn / do]) - 1)))
      * 100, "%.4f")
    spice.emit_cpu()
    return 0


def main():
    c = spice.corner()
    if os.environ.get("MULVANE_STEPS") == "1":
        return steps_proof(c)
    folder = c["dir"]
    failures = []
    params, extra = fit(c, folder)
    params["source"] = ("signoff sim signoff/mulvane.toml model --corner %s (commit %s, %s)"
                        % (c["corner"], _commit(), _date()))
    # the search's picks at vmid and vmid -+ 25 mV of regulator offset (read by plots, not by
    # the Plant)
    params["picks"] = {k: v[0] for k, v in extra["picks"].items()}
    mm.check_params(params)
    (folder / "plant.json").write_text(json.dumps(params, indent=1) + "\n")
    (folder / "model_fits.txt").write_text("\n".join(extra["ring_log"]) + "\n")
    e = spice.emit
    e("vmid_v", params["vmid_v"], "%.4f")
    e("r_preset_ohm", params["r_preset_ohm"], "%.0f")
    for off, (b, trials) in sorted(extra["picks"].items(), key=lambda x: float(x[0])):
        tag = {"-0.025": "m25", "0.0": "0", "0.025": "p25"}[off]
        e("pick_%s" % tag, b, "%d")
    e("reach_bands", int("".join(str(b) for b in extra["reach"])), "%d")
    e("reg_offset_mv", params["reg_offset_v"] * 1e3, "%.2f")
    e("f_reg_mhz", params["f_reg_hz"] / 1e6, "%.1f")
    e("reg_wake_ns", params["reg_wake_s"] * 1e9, "%.2f")
    e("icp_up_ua", float(np.interp(extra["v_lock0"], params["icp_v"], params["icp_up_a"])) * 1e6)
    e("icp_dn_ua", float(np.interp(extra["v_lock0"], params["icp_v"], params["icp_dn_a"])) * 1e6)
    e("leak_na", params["i_leak_a"] * 1e9, "%.4f")
    e("tau_w_ps", params["tau_w_s"] * 1e12, "%.1f")
    e("t_pfd_ps", params["t_pfd_s"] * 1e12, "%.1f")
    e("reset_delay_ps", params["t_rst_s"] * 1e12, "%.1f")
    e("div_delay_ps", params["div_delay_s"] * 1e12, "%.2f")
    e("first_fb_excess_ps", extra["first_fb_excess_s"] * 1e12, "%.2f")
    e("ring_start_ps", params["ring_start_s"] * 1e12, "%.1f")
    e("buf_recover_ns", params["buf_recover_s"] * 1e9, "%.3f")

    rows = []
    for band, off in lock_points(params, {float(k): v for k, v in extra["picks"].items()}):
        bw, pk, fig = transfer(params, band, off)
        rows.append((band, off, bw, pk, fig))
        tag = "b%d_%s" % (band, "m25" if off < 0 else ("p25" if off > 0 else "0"))
        e("lock_vctrl_%s" % tag, fig["vctrl"], "%.4f")
        e("kvco_%s_ghz_v" % tag, fig["kvco"] / 1e9, "%.3f")
        e("bw_%s_mhz" % tag, bw / 1e6, "%.3f")
        e("peaking_%s_db" % tag, pk, "%.3f")
        e("loop_bw_%s_mhz" % tag, fig["bw_mhz"], "%.3f")
        e("loop_peaking_%s_db" % tag, fig["peaking_db"], "%.3f")
    bws = [r[2] / 1e6 for r in rows]
    bw_min, bw_max = min(bws), max(bws)
    e("bw_min_mhz", bw_min, "%.3f")
    e("bw_max_mhz", bw_max, "%.3f")
    # the one nearer its limit, in ratio (6 to 18 MHz is a 3:1 window)
    near = bw_nearer_limit(bw_min, bw_max)
    e("bw_mhz", near, "%.3f")
    e("peaking_db", max(r[3] for r in rows), "%.3f")
    lb = [r[4]["bw_mhz"] for r in rows]
    e("loop_bw_min_mhz", min(lb), "%.3f")
    e("loop_bw_max_mhz", max(lb), "%.3f")
    e("loop_peaking_db", max(r[4]["peaking_db"] for r in rows), "%.3f")
    # the same arithmetic without the detector's sampling delay exp(-s Tref/2)
    e("loop_nodelay_bw_min_mhz", min(r[4]["nd_bw_mhz"] for r in rows), "%.3f")
    e("loop_nodelay_bw_max_mhz", max(r[4]["nd_bw_mhz"] for r in rows), "%.3f")
    e("loop_nodelay_peaking_db", max(r[4]["nd_peaking_db"] for r in rows), "%.3f")

    cpu = extra["cpu"]
    cpu.mark("transfer")
    band0 = extra["band0"]
    try:
        e("relock_sched_ns", relock_sched(params, band0) * 1e9, "%.1f")
    except mm.ModelError as err:
        failures.append("relock under the fixed wake timing: %s" % err)

    try:
        t_cs, band_cs, trials_cs = coldstart_sched(params)
        e("coldstart_sched_us", t_cs * 1e6, "%.3f")
        e("coldstart_sched_band", band_cs, "%d")
    except mm.ModelError as err:
        failures.append("cold start under the fixed timing: %s" % err)

    cpu.mark("sched")
    try:
        from tb.run import run_cases
    except ImportError as err:
        failures.append("tb/run.py run_cases not available (%s): no coldstart_us, relock_ns" % err)
    else:
        try:
            figs = run_cases(str(folder / "plant.json"), ["coldstart", "relock"],
                             str(folder / "tb"))
        except Exception as err:          # the logic bench's own failures, whatever their class
            figs = {}
            failures.append("tb/run.py run_cases failed: %s" % err)
        for key, fmt in (("coldstart_us", "%.3f"), ("relock_ns", "%.1f")):
            v = figs.get(key)
            if v is not None and math.isfinite(v):
                e(key, v, fmt)
            elif figs:
                failures.append("run_cases: %s did not settle (%r)" % (key, v))

    cpu.mark("tb")
    for n, mode in sorted(extra["modes"].items(), reverse=True):
        mode_rows(mode, n, folder, failures)
        cpu.mark("modes_n%d" % n)
    if c["corner"] == "slow":
        try:
            from model import jitter
        except ImportError as err:
            failures.append("model/jitter.py not available (%s): no rj_ps" % err)
        else:
            r0 = [r for r in rows if r[0] == band0 and r[1] == 0.0][0]
            fig = r0[4]
            # the loop's transfer as the model measured it, and the pump's conduction in lock
            lp = dict(icp=fig["icp"], r=params["r_ohm"], c1=params["c1_f"], c2=params["c2_f"],
                      kvco=fig["kvco"], n=N, f_reg=params["f_reg_hz"], fref=FREF,
                      t_on=params["t_rst_s"], response=fig["response"])
            j = jitter.estimate(c, folder / "jitter", band0, fig["vctrl"], lp)
            for k in ("rj_ps", "ring_ps", "reg_ps", "r_ps", "pump_ps", "div_pfd_ps",
                      "ring_l1mhz_dbc"):
                e(k, j[k], "%.4g")
            e("jitter_cpu_s", j["cpu_s"], "%.1f")
        cpu.mark("jitter")
    cpu.emit()
    spice.emit_cpu()
    if failures:
        for f in failures:
            print("model bench: %s" % f, file=sys.stderr)
        return 1
    return 0


def mode_rows(mode, n, folder, failures):
    """The rows at divide ratio N (14 or 12) on its parameter set, with the N = 16 rows'
    definitions: bandwidth and peaking at every lock point the search can reach (each band with
    the offset that picks it), bw_n<N>_mhz the one nearer its limit in ratio, peaking the worst;
    cold start and relock from the logic's RTL around the model (run_cases at N), and the
    model-alone cross-checks. Every figure takes the suffix _n<N>."""
    e = spice.emit
    params = mode["params"]
    sfx = "_n%d" % n
    (folder / ("plant%s.json" % sfx)).write_text(json.dumps(params, indent=1) + "\n")
    for off, (b, trials) in sorted(mode["picks"].items(), key=lambda x: float(x[0])):
        tag = {"-0.025": "m25", "0.0": "0", "0.025": "p25"}[off]
        e("pick%s_%s" % (sfx, tag), b, "%d")
    e("reach_bands%s" % sfx, int("".join(str(b) for b in mode["reach"])), "%d")
    e("lock_vctrl%s_v" % sfx, mode["v_lock0"], "%.4f")
    e("div_delay%s_ps" % sfx, params["div_delay_s"] * 1e12, "%.2f")
    e("ring_start%s_ps" % sfx, params["ring_start_s"] * 1e12, "%.1f")
    e("buf_recover%s_ns" % sfx, params["buf_recover_s"] * 1e9, "%.3f")
    e("reg_wake%s_ns" % sfx, params["reg_wake_s"] * 1e9, "%.2f")
    rows = []
    for band, off in lock_points(params, {float(k): v for k, v in mode["picks"].items()}):
        bw, pk, fig = transfer(params, band, off, n)
        rows.append((band, off, bw, pk, fig))
        tag = "b%d_%s%s" % (band, "m25" if off < 0 else ("p25" if off > 0 else "0"), sfx)
        e("lock_vctrl_%s" % tag, fig["vctrl"], "%.4f")
        e("kvco_%s_ghz_v" % tag, fig["kvco"] / 1e9, "%.3f")
        e("icp_%s_ua" % tag, fig["icp"] * 1e6, "%.2f")
        e("bw_%s_mhz" % tag, bw / 1e6, "%.3f")
        e("peaking_%s_db" % tag, pk, "%.3f")
        e("loop_bw_%s_mhz" % tag, fig["bw_mhz"], "%.3f")
    bws = [r[2] / 1e6 for r in rows]
    e("bw_min%s_mhz" % sfx, min(bws), "%.3f")
    e("bw_max%s_mhz" % sfx, max(bws), "%.3f")
    e("bw%s_mhz" % sfx, bw_nearer_limit(min(bws), max(bws)), "%.3f")
    e("peaking%s_db" % sfx, max(r[3] for r in rows), "%.3f")
    try:
        e("relock_sched%s_ns" % sfx, relock_sched(params, mode["band0"], n=n) * 1e9, "%.1f")
    except mm.ModelError as err:
        failures.append("N = %d, relock under the fixed wake timing: %s" % (n, err))
    try:
        t_cs, band_cs, _ = coldstart_sched(params, n)
        e("coldstart_sched%s_us" % sfx, t_cs * 1e6, "%.3f")
        e("coldstart_sched_band%s" % sfx, band_cs, "%d")
    except mm.ModelError as err:
        failures.append("N = %d, cold start under the fixed timing: %s" % (n, err))
    from tb.run import run_cases
    try:
        figs = run_cases(str(folder / ("plant%s.json" % sfx)), ["coldstart", "relock"],
                         str(folder / ("tb" + sfx)), n=n)
    except Exception as err:              # the logic bench's own failures, whatever their class
        figs = {}
        failures.append("N = %d: tb/run.py run_cases failed: %s" % (n, err))
    for key, fmt in (("coldstart_us", "%.3f"), ("relock_ns", "%.1f")):
        v = figs.get(key)
        name = key.replace("_", sfx + "_", 1)
        if v is not None and math.isfinite(v):
            e(name, v, fmt)
        elif figs:
            failures.append("N = %d, run_cases: %s did not settle (%r)" % (n, key, v))
    if figs.get("coldstart_band") is not None:
        e("coldstart_band%s" % sfx, figs["coldstart_band"], "%d")


def _commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def _date():
    import datetime
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, reg.BenchError,
            mm.ModelError) as err:
        print("model bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
