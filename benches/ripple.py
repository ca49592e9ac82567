"""Ripple bench: the output's time interval error under the stated supply ripple, in the loop.

The stated ripple: a 10 mV peak-to-peak sinusoid on vdd, on top of the corner's supply, at any
frequency from 1 MHz to 250 MHz. Row ripple_jitter: the output's peak-to-peak time interval
error that it causes in the closed loop, worst over the ripple frequencies.

Run by signoff (`env PYTHONPATH=. python3 -m benches.ripple`), at the corner of
$SIGNOFF_HEADER, up to WORKERS simulators at once (one thread each):

 1. Lock point: the loop bench's fits (benches/loop.py search and line_fits): vmid, the band
    that the logic's search picks there (model.mulvane.band_search_pick), and the control
    voltage of 4.0 GHz in it from the line through two decks 10 mV apart, with Kvco (Hz/V of
    vctrl) and Kvring (Hz/V of vring) from the same two decks. The decks run at vco.freq's own
    5 ps step, where the loop bench runs them at its transistor run's 2 ps: the step moves the
    ring's frequency by 0.17 % (1.6 mV of vctrl at 11 GHz/V), nothing to a sensitivity.
 2. Open loop, vdd -> (regulator, ring, buffers) -> output: the regulator-and-ring deck of
    benches/vco.py (bias, regulator, ring, output buffer into 20 fF, divider buffer into the
    div2 pin, vctrl from a DC source through the filter's R into C2) at that band and control
    voltage, with the corner's vdd plus RIPPLE_PK sin(2 pi fm (t - T_RIP)) on the one supply of
    every block and of the control drivers. Three transients at 5 ps (50 steps a cycle), DECKS:
    10 MHz alone (one period fitted), 30 MHz alone (one period), 100 and 250 MHz together
    (each its own SIN source in series with vdd; 20 ns fitted, 2 and 5 periods). Over whole
    ripple periods from T_FIT, the period sequences of outp and dclk (rising, vdd/2) and of the
    ring itself (p0 crossing n0) give the frequency modulation at fm
    (model/ripple.fm_from_periods, the deck's other tone fitted with it) and from it the time
    error of each. vring / vdd at fm (a DFT of the same run, whole periods of every tone) is
    the regulator's rejection. The step stays at 5 ps: at 10 ps the 10 MHz deck stopped on
    "timestep too small" at tt, and 2.5 ps moved the 30 MHz figure by 7 % (doc/notes).
    1 MHz: a transient holds 4000 ring cycles a ripple period (about 50 minutes of CPU), so the
    point is quasi-static: two decks at vdd -+ DC_DV, the same window, give dF/dvdd of dclk and
    the static shift of outp against dclk per volt; at 1 MHz they stand for the ripple's
    phasors (real, in phase with vdd). The regulator's compensation node follows vdd through
    3 pF and its pole is 130 to 650 MHz; the AC run (step 6) gives vring/vdd at 1 MHz against
    100 kHz (ripple_ac_1mhz_over_100khz) to show the point is quasi-static.
 3. The fb path, quasi-static: the dividers' delay (the model bench's N = 16 chain, fit_divider,
    with one count cycle after the first fb rise: divider_delay) and the detector-and-pump's
    static phase offset (the pump bench's lock_run cut to LOCK_CYCLES reference cycles: net
    charge a cycle over the last 8 over Icp, fb in phase, vctrl 0.40 V), each at vdd -+ DC_DV:
    d/dvdd of each (s/V).
    fb is sampled once a reference period, so their ripple lands at the alias of fm
    (|fm - k 250 MHz|) and reaches the output through H there. Their sum of magnitudes times
    the ripple's peak, D_fb, bounds them (their signs are not combined).
 4. Loop transfer: model/loop.py's H/N (the continuous-time loop of the model bench's loop_*
    figures: Icp, R, C1, C2, Kvco, N = 16, the regulator's pole and the sampling delay), with
    every value measured here at this corner: Icp the mean of the pump's up and down ramps
    (benches/pump.py's ramp deck, cut to the lock point: pump_ramp) at the lock point, R, C1,
    C2 from the netlist times rfac / cfac, Kvco from step 1, the regulator's pole from the
    model bench's shortened tone run (step 5).
    The output's error Y = X_out - H X_div (model/ripple.py): in band the loop takes out the
    ring's error as fb sees it through the divider's buffer; the output buffer's own share
    passes. ripple_tie_pp_ps = 2 (|Y| + |H(alias of fm)| D_fb) at each fm: the fb path's tone
    added in magnitude (at 250 MHz its alias is DC, taken as a ripple just off 250 MHz).
 5. The regulator's pole: reg.ring_run cut to the model bench's REG_SHORT (tones on vctrl,
    ring running at the lock point); its ring load (I0, g, C) feeds step 6.
 6. Cross-check (no row): an AC run of the regulator on the ring's measured small-signal load,
    vring / vdd from 100 kHz to 1 GHz, times Kvring: ripple_kvdd_ac_mhz_v at each fm. It leaves
    out every path that bypasses vring (the ring's own vdd pin, the buffers, the drivers).

Not simulated: the sampled loop's aliasing of the ring's own error near multiples of 250 MHz
(the continuous-time H is used up to 250 MHz); the detector's two inputs see the same supply
at the same instant in lock, so its delays move together (only the pump's offset, step 3).

Figures (`name = number`):
  band, vctrl_v, kvco_ghz_v, kvring_ghz_v, f0_ghz   lock point (step 1; f0 of the 10 MHz run)
  icp_ua, f_reg_mhz, loop_bw_mhz, loop_peaking_db   the loop of step 4
  ripple_dc_kvdd_mhz_v, ripple_dc_outp_delay_ps_v   the quasi-static pair (step 2)
  ripple_div_delay_ps_v, ripple_spo_ps_v            step 3
  ripple_fb_path_pp_ps        2 D_fb times the peak of |H|: the fb path's worst over fm
  at each fm (suffix _<f>mhz):
  ripple_kvdd_mhz_v           |F| of outp / ripple peak, MHz per V (_div_: dclk, _ring_: p0/n0)
  ripple_kvdd_ac_mhz_v        AC cross-check (step 6)
  ripple_vring_pct            |vring| / |vdd|, per cent (transient; the DC pair at 1 MHz)
  ripple_h, ripple_1mh        |H| and |1 - H|
  ripple_ring_pp_ps           2 |X_ring|: the ring's own error, loop open
  ripple_buf_pp_ps            2 |X_out - X_ring|: the output buffer's share, loop open
  ripple_open_pp_ps           2 |X_out|: the output's error, loop open
  ripple_loop_pp_ps           2 |Y|; ripple_fb_pp_ps  2 |H(alias)| D_fb
  ripple_tie_pp_ps            their sum, closed loop
  ripple_jitter_ps            the worst ripple_tie_pp_ps (row ripple_jitter); ripple_worst_mhz
  cpu_s
Writes ripple.csv (one row a ripple frequency) in $SIGNOFF_DIR.

MULVANE_STEPS=1 (`make steps`): instead of the rows, the lock point and the 100 and 250 MHz
tones in their shared deck and in decks of their own (steps_proof), so that a circuit change
reruns the check that let them share. The step is not cut (5 ps in both).
"""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would stand in
# for the model package: take it off.
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import loop as ml
from model import measure, spice
from model import ripple as mr
from benches import drive, vco

N = 16
FREF = 250e6
FTARGET = N * FREF
RIPPLE_PP = 10e-3                 # the stated ripple, peak to peak
RIPPLE_PK = RIPPLE_PP / 2
FREQS = (10e6, 30e6, 100e6, 250e6)     # transients, Hz
F_QS = 1e6                        # the quasi-static point
# the ripple transients: the tones of each on vdd at once, and its fit window (whole periods
# of each tone). 10 and 30 MHz, the row's worst (at 10 MHz, 1 MHz or near it), keep a deck of
# their own: a sum of four tones in one 100 ns deck moved the 10 MHz figure by -3 % (outp) to
# -5 % (ring) at tt and the 30 MHz one by -7 % (doc/notes/ripple-cpu.md). 100 and 250 MHz share
# one: 2 periods of 100 MHz (as its own deck had) hold 5 of 250 MHz (its own deck had 4).
DECKS = (((10e6,), 100e-9), ((30e6,), 1 / 30e6), ((100e6, 250e6), 20e-9))
T_RIP = 5e-9                      # the ripple's start (the ring is released at 0.1 ns)
T_FIT = 7e-9                      # the fit window's start
DC_DV = 5e-3                      # quasi-static pair: vdd -+ this
DC_FROM, DC_TO = 6e-9, 16e-9      # its counted window (40 cycles at 4 GHz)
LOCK_CYCLES = 10                  # the pump's lock decks: reference cycles (the offset from the
                                  # last 8, ending at the 10th edge: settled, doc/notes/ripple-cpu.md)
STEP = vco.STEP                   # 5 ps: 50 steps a 4 GHz cycle
RAMP_FROM = 0.12                  # the pump's ramps: started this far before the lock point (V)
RAMP_STOP = 0.25e-6               # and run this long (times rfac x cfac): the held pulse lifts vctrl
                                  # by Icp R (75 to 85 mV) in its first 20 ns, which no bin reads,
                                  # then ramps 0.26 to 0.66 mV/ns through v0 -+ 25 mV or more
RAMP_STEP = 1e-9                  # their largest step (the model bench's, benches/model.py)
DIV_CYCLES = 1                    # the divider deck's count cycles after its first fb rise
PROBES = ("outp", "dclk", "vring", "vdd", "p0", "n0")
WORKERS = int(os.environ.get("MULVANE_RIPPLE_WORKERS", "2"))


class RippleBenchError(RuntimeError):
    """A run that can't give a trustworthy figure."""


def tag(f):
    return "%gmhz" % (f / 1e6)


def ripple_deck(c, vctrl, band, tstop, supply):
    """vco.deck at VCTRL, BAND with its vdd source replaced by SUPPLY: the source's value, or a
    list of values of sources in series from vdd to ground (the first carries {vdd})."""
    d = vco.deck(c, vctrl, band, tstop, probes=PROBES, step=STEP,
                 title="regulator and ring under supply ripple")
    old = "Vdd vdd 0 {vdd}\n"
    if d.count(old) != 1:
        raise RippleBenchError("vco deck changed: %r not found once" % old)
    if isinstance(supply, str):
        supply = [supply]
    nodes = ["vdd"] + ["vdd_s%d" % k for k in range(1, len(supply))] + ["0"]
    new = "".join("V%s %s %s %s\n" % ("dd" if k == 0 else "dd_s%d" % k, nodes[k], nodes[k + 1], v)
                  for k, v in enumerate(supply))
    return d.replace(old, new)


def tone_figures(t, outp, dclk, vring, vdd, p0, n0, vdd_dc, fm, others, t_end, name):
    """One tone's figures from a ripple record: dict(f0_*, F_*, X_* of out, div and ring,
    vring_ratio, pv); OTHERS: the record's other tones (fitted together, model/ripple.py)."""
    h = vdd_dc / 2
    out = {}
    # the ring itself: p0 crossing n0 (a level that moves with neither supply)
    for key, v, lvl in (("out", outp, h), ("div", dclk, h), ("ring", p0 - n0, 0.0)):
        e = measure.edges(t, v, lvl, True)
        f0, big_f = mr.fm_from_periods(e, fm, T_FIT, t_end, min_periods=(t_end - T_FIT) * fm,
                                       others=others)
        out["f0_" + key] = f0
        out["F_" + key] = big_f
        out["X_" + key] = mr.tie_from_fm(big_f, fm, f0)
    # the supply as simulated, and vring, at fm over the same window (whole periods of every
    # tone: the others' bins are orthogonal to this one)
    w = (t >= T_FIT) & (t <= t_end)
    pv_sim = mr.dft(t[w], vdd[w], fm)
    if abs(abs(pv_sim) / RIPPLE_PK - 1) > 0.02:
        raise RippleBenchError("%s: vdd's ripple at %g MHz reads %.4g V peak, not %.4g"
                               % (name, fm / 1e6, abs(pv_sim), RIPPLE_PK))
    out["vring_ratio"] = abs(mr.dft(t[w], vring[w], fm)) / abs(pv_sim)
    out["pv"] = mr.ripple_phasor(RIPPLE_PK, fm, T_RIP)
    return out


def run_ripple(c, folder, vctrl, band, freqs, t_win):
    """One ripple transient with every tone of FREQS on vdd at once (each RIPPLE_PK, from
    T_RIP), fitted over T_WIN from T_FIT, whole periods of each: {fm: tone_figures}."""
    t_end = T_FIT + t_win
    for fm in freqs:
        if abs(fm * t_win - round(fm * t_win)) > 1e-6 or round(fm * t_win) < 1:
            raise RippleBenchError("%g MHz: not a whole number of periods in %g s"
                                   % (fm / 1e6, t_win))
    tstop = t_end + 0.2e-9
    supply = ["SIN(%s %g %g %g 0 0)" % ("{vdd}" if k == 0 else "0", RIPPLE_PK, fm, T_RIP)
              for k, fm in enumerate(freqs)]
    name = "rip_" + "_".join(tag(fm) for fm in freqs)
    sub = Path(folder) / name
    spice.run(ripple_deck(c, vctrl, band, tstop, supply), sub, name)
    t, outp, dclk, vring, vdd, p0, n0 = spice.read_wrdata(sub / "wave.dat", len(PROBES))
    if t[-1] < tstop * (1 - 1e-6) - STEP:
        raise RippleBenchError("%s: run stopped at %g s of %g s" % (name, t[-1], tstop))
    return {fm: tone_figures(t, outp, dclk, vring, vdd, p0, n0, c["vdd"], fm,
                             [f for f in freqs if f != fm], t_end, name) for fm in freqs}


def run_static(c, folder, vctrl, band, dv):
    """One deck at vdd + DV: (f of dclk, mean outp edge less the dclk edge before it)."""
    name = "dc_%s%dmv" % ("p" if dv >= 0 else "m", round(abs(dv) * 1e3))
    sub = Path(folder) / name
    tstop = DC_TO + 0.3e-9
    spice.run(ripple_deck(c, vctrl, band, tstop, "{vdd%+.6g}" % dv), sub, name)
    t, outp, dclk, vring, _, _, _ = spice.read_wrdata(sub / "wave.dat", len(PROBES))
    if t[-1] < tstop * (1 - 1e-6) - STEP:
        raise RippleBenchError("%s: run stopped at %g s of %g s" % (name, t[-1], tstop))
    h = (c["vdd"] + dv) / 2
    ed = measure.edges(t, dclk, h, True)
    eo = measure.edges(t, outp, h, True)
    ed = ed[(ed >= DC_FROM) & (ed <= DC_TO)]
    eo = eo[(eo >= DC_FROM) & (eo <= DC_TO)]
    if len(ed) < 20 or len(eo) < 20:
        raise RippleBenchError("%s: %d dclk and %d outp edges in the window"
                               % (name, len(ed), len(eo)))
    f = (len(ed) - 1) / (ed[-1] - ed[0])
    # outp's edges against dclk's: each outp edge less the latest dclk edge before it, in
    # part of a period
    lag = []
    for x in eo:
        before = ed[ed <= x]
        if len(before):
            lag.append((x - before[-1]) % (1 / f))
    w = (t >= DC_FROM) & (t <= DC_TO)
    return f, float(np.median(lag)), float(np.trapezoid(vring[w], t[w]) / (t[w][-1] - t[w][0]))


def reg_run(c, folder, v0, band):
    """The regulator with the ring running at V0 (the model bench's shortened tone run): the
    reg bench's figures, with the pole (bw, Hz) and the ring's load (i0, v0, g, c)."""
    from benches import model as mb
    from benches import reg
    saved = {k: getattr(reg, k) for k in mb.REG_SHORT}
    try:
        for k, v in mb.REG_SHORT.items():
            setattr(reg, k, v)
        return reg.ring_run(c, round(v0, 4), band, Path(folder) / "reg")
    finally:
        for k, v in saved.items():
            setattr(reg, k, v)


def ac_run(c, folder, v0, r):
    """vring / vdd (complex) of the regulator on the ring's measured load R (reg_run), vctrl
    at V0 through the filter's R into C2 as in the vco deck: (f, h)."""
    deck = vco.header(c, "regulator supply rejection") + """
Vdd vdd 0 {vdd} AC 1
%sXbias vdd 0 en ib_cp ib_reg bias
Nd_cp ib_cp ib_cp 0 0 nmos_lvt nfin=4 l=42n
Vc vcs 0 %.6g
Rc vcs vctrl {%s*rfac}
Cc2 vctrl 0 {%s*cfac}
Xreg vdd 0 en ib_reg vctrl vring reg
* the running ring's measured small-signal load (the regulator's tone run): I0 + g (v - V0), C
Vref0 vref0 0 %.6g
Iload vring 0 %.6g
Gload vring 0 vring vref0 %.6g
Cload vring 0 %.6g
Cw_vctrl vctrl 0 {cwire}
Cw_vring vring 0 {cwire}
.control
ac dec 40 1e5 1e9
let h = v(vring)
wrdata ac.dat real(h) imag(h)
echo mulvane_run_complete
.endc
.end
""" % (drive.ctrl("en", 1), v0, vco.R_SRC, vco.C_SRC, r["v0"], r["i0"], r["g"], max(r["c"], 0.0))
    sub = Path(folder) / "ac"
    spice.run(deck, sub, "ac")
    f, hr, hi = spice.read_wrdata(sub / "ac.dat", 2)
    return f, hr + 1j * hi


def pump_ramp(c, sign, v0, trim):
    """benches/pump.py's ramp deck (held up, SIGN +1, or held dn, -1) cut to the lock point V0:
    started RAMP_FROM before it (after it, held dn), RAMP_STOP long (times rfac x cfac), at a
    largest step RAMP_STEP, the servo's trim TRIM: (vctrl bins, I in A) on the pump's bins
    (the model bench's ramp_bins)."""
    from benches import model as mb
    from benches import pump
    waves = {"ref": [(1e-9, 1)], "fb": 0} if sign > 0 else {"ref": 0, "fb": [(1e-9, 1)]}
    waves.update(rstb=[(0.3e-9, 1)], cp_en=1, preset=0, bias_en=1)
    name = "ramp_up" if sign > 0 else "ramp_dn"
    t, vc, i1, i2 = pump.run(c, name, waves, round(v0 - sign * RAMP_FROM, 4),
                             RAMP_STOP * c["rfac"] * c["cfac"], RAMP_STEP,
                             ("v(vctrl)",) + pump.CAPS, more_ic="v(xcp.tg)=%.5f" % trim)
    return mb.ramp_bins(c, t, vc, i1, i2, sign, name)


def pump_icp(c, v0):
    """Icp (A) at V0: the mean of the pump's held-up and held-down ramps there (pump_ramp, the
    servo's trim at the pump's lock level found once for both)."""
    from benches import pump
    trim = pump.trim_at(c, pump.V_LOCK)
    bu, iu = pump_ramp(c, +1, v0, trim)
    bd, idn = pump_ramp(c, -1, v0, trim)
    ok = ~np.isnan(iu) & ~np.isnan(idn)
    if np.count_nonzero(ok) < 5:
        raise RippleBenchError("pump ramps cover fewer than 5 bins in both directions")
    bu, iu, idn = bu[ok], iu[ok], idn[ok]
    if not bu[0] <= v0 <= bu[-1]:
        raise RippleBenchError("lock point %.4f V outside the pump's ramps %.3f..%.3f V"
                               % (v0, bu[0], bu[-1]))
    return 0.5 * (float(np.interp(v0, bu, iu)) + float(np.interp(v0, bu, idn)))


def pump_spo(c, icp):
    """d(static phase offset)/d(vdd), s/V: the detector and pump in lock (benches/pump.py
    lock_run, fb in phase, vctrl 0.40 V) at vdd -+ DC_DV; the net charge a cycle over ICP is
    the fb offset that the loop would take to cancel it."""
    from benches import pump
    q = []
    for dv in (-DC_DV, DC_DV):
        alters = "alter @vdd[dc] = %.6g" % (c["vdd"] + dv)
        name = "rip_lock_%s%dmv" % ("p" if dv >= 0 else "m", round(abs(dv) * 1e3))
        q.append(pump.lock_run(c, name, 0.0, cycles=LOCK_CYCLES, alters=alters)[0])
    # net charge up (into the filter) is answered by fb moving early: offset -q / Icp
    return -(q[1] - q[0]) / icp / (2 * DC_DV)


def divider_delay(c):
    """The dividers' delay (s): the model bench's fit_divider at N = 16 (its DIV_SHORT chain
    deck, 4 GHz) with DIV_CYCLES count cycles after the first fb rise, the fewest that the
    divider bench's count check reads (two fb rises, one whole fb cycle at 4 GHz): the delay is
    the first fb rise less the N-th clock edge, before any cycle that the cut leaves out."""
    from benches import divider
    from benches import model as mb
    f = N * FREF
    cut = dict(mb.DIV_SHORT, NS=(N,), F_NOM=f, NOM_CYCLES=DIV_CYCLES,
               T_REL=math.ceil(divider.T_REL * f - 1e-6) / f)
    saved = {k: getattr(divider, k) for k in cut}
    for k, v in cut.items():
        setattr(divider, k, v)
    try:
        res, _, _, _ = divider.run_chains(c, f, name="div_chains")
    finally:
        for k, v in saved.items():
            setattr(divider, k, v)
    errors, _, d_ref = res[N][:3]
    if int(np.sum(errors)):
        raise RippleBenchError("divider miscounts at %.1f GHz, N = %d" % (f / 1e9, N))
    return float(d_ref)


def divider_delay_slope(c):
    """d(dividers' delay)/d(vdd), s/V: the N = 16 chain as the model bench cuts it
    (fit_divider: the N-th clock edge at div2's pin to fb, 4 GHz) with its supplies at
    vdd -+ DC_DV (the clock drive stays at the ring's swing)."""
    from benches import divider
    from benches import model as mb
    orig = divider.chain_deck
    d = []
    try:
        for dv in (-DC_DV, DC_DV):
            def patched(c_, f_top, name, tmax, dv=dv):
                deck, rises, segs, t_end = orig(c_, f_top, name, tmax)
                for old in ("Vdd vdd 0 {vdd}\n", "Vdiv16 vdiv16 0 {vdd}\n"):
                    if deck.count(old) != 1:
                        raise RippleBenchError("divider deck changed: %r not found once" % old)
                    deck = deck.replace(old, old.replace("{vdd}", "{vdd%+.6g}" % dv))
                return deck, rises, segs, t_end
            divider.chain_deck = patched
            sub = Path(c["dir"]) / ("div_%s%dmv" % ("p" if dv >= 0 else "m", round(abs(dv) * 1e3)))
            d.append(divider_delay(dict(c, dir=sub)))
    finally:
        divider.chain_deck = orig
    return (d[1] - d[0]) / (2 * DC_DV)


# MULVANE_STEPS=1: the shared deck against the own decks it replaced (doc/notes/ripple-cpu.md)
OWN_DECKS = (((100e6,), 2 / 100e6), ((250e6,), 4 / 250e6))


def steps_proof(c, folder):
    """The lock point (step 1), then 100 and 250 MHz in their shared deck (DECKS, new) and each
    in a deck of its own (OWN_DECKS, old): the loop-open figures of each, `steps_<figure>_new`
    and `_old` (the step is 5 ps in both). About 4 minutes of CPU at tt."""
    from benches import loop as lb
    emit = spice.emit
    sub = Path(folder) / "steps"
    with ThreadPoolExecutor(WORKERS) as pool:
        vmid, band, _, f_vmid = lb.search(c, sub)
        v0 = lb.line_fits(c, sub, vmid, band, f_vmid, pool)["v0"]
    shared = [d for d in DECKS if len(d[0]) > 1]
    if len(shared) != 1 or sorted(shared[0][0]) != sorted(fs[0] for fs, _ in OWN_DECKS):
        raise RippleBenchError("MULVANE_STEPS: DECKS and OWN_DECKS do not hold the same tones")
    new = run_ripple(c, sub, v0, band, *shared[0])
    old = {}
    for fs, t_win in OWN_DECKS:
        old.update(run_ripple(c, sub, v0, band, fs, t_win))
    emit("steps_rip_new_ps", STEP * 1e12)
    emit("steps_rip_old_ps", STEP * 1e12)
    for fm in sorted(old):
        for key in ("out", "div", "ring"):
            for which, r in (("new", new), ("old", old)):
                emit("steps_ripple_%s_pp_ps_%s_%s" % (key, tag(fm), which),
                     mr.tie_pp(r[fm]["X_" + key]) * 1e12)
        for which, r in (("new", new), ("old", old)):
            emit("steps_ripple_vring_pct_%s_%s" % (tag(fm), which), r[fm]["vring_ratio"] * 100)
    spice.emit_cpu()


def main():
    from benches import loop as lb
    from benches import model as mb
    c = spice.corner()
    folder = Path(c["dir"])
    emit = spice.emit
    lb.TSTEP = STEP             # the loop bench's line fits at vco.freq's own step (module text)
    if os.environ.get("MULVANE_STEPS") == "1":
        steps_proof(c, folder)
        return
    with ThreadPoolExecutor(WORKERS) as pool:
        j_pump = None
        vmid, band, trials, f_vmid = lb.search(c, folder)
        fit = lb.line_fits(c, folder, vmid, band, f_vmid, pool)
        v0, kvco = fit["v0"], fit["kvco"]
        pts = fit["points"]                     # [(v, vring, f)]
        (_, vra, fa), (_, vrb, fb) = sorted(pts, key=lambda p: abs(p[2] - FTARGET))[:2]
        if vra == vrb:
            raise RippleBenchError("fits: two decks with the same vring")
        kvring = (fb - fa) / (vrb - vra)
        # every run at the lock point, longest first
        jobs = [pool.submit(run_ripple, c, folder, v0, band, fs, tw) for fs, tw in DECKS]
        j_dc = [pool.submit(run_static, c, folder, v0, band, s * DC_DV) for s in (-1, 1)]
        j_reg = pool.submit(reg_run, c, folder, v0, band)
        j_pump = pool.submit(pump_icp, c, v0)
        j_divs = pool.submit(divider_delay_slope, c)
        icp = j_pump.result()
        j_spo = pool.submit(pump_spo, c, icp)
        rip = {}
        for j in jobs:
            rip.update(j.result())
        if sorted(rip) != sorted(FREQS):
            raise RippleBenchError("the decks give %s MHz, not FREQS" % sorted(f / 1e6 for f in rip))
        (f_m, lag_m, vr_m), (f_p, lag_p, vr_p) = (j.result() for j in j_dc)
        r = j_reg.result()
        s_div = j_divs.result()
        s_spo = j_spo.result()
    f_ac, h_ac = ac_run(c, folder, v0, r)

    r_f, c1, c2 = mb.filter_values(c)
    f_reg = r["bw"]
    fig = ml.closed_loop(icp, r_f, c1, c2, kvco, N, f_reg, FREF)

    def h_of(f):
        return complex(ml.response(f, icp, r_f, c1, c2, kvco, N, f_reg, FREF))

    emit("vmid_v", vmid)
    emit("band", band)
    emit("vctrl_v", v0)
    emit("kvco_ghz_v", kvco / 1e9)
    emit("kvring_ghz_v", kvring / 1e9)
    emit("f0_ghz", rip[min(FREQS)]["f0_out"] / 1e9)
    emit("icp_ua", icp * 1e6)
    emit("f_reg_mhz", f_reg / 1e6)
    emit("loop_bw_mhz", fig["bw_mhz"])
    emit("loop_peaking_db", fig["peaking_db"])

    # the quasi-static point: real phasors in phase with vdd
    k_dc = (f_p - f_m) / (2 * DC_DV)            # Hz/V of dclk's frequency
    d_od = (lag_p - lag_m) / (2 * DC_DV)        # s/V: outp's delay against dclk's
    pv_qs = complex(RIPPLE_PK)                  # vdd = V + A cos(w t)
    f0_qs = 0.5 * (f_p + f_m)
    x_div_qs = mr.tie_from_fm(k_dc * pv_qs, F_QS, f0_qs)
    qs = {"F_out": k_dc * pv_qs, "F_div": k_dc * pv_qs, "F_ring": k_dc * pv_qs,
          "X_div": x_div_qs, "X_ring": x_div_qs, "X_out": x_div_qs + d_od * pv_qs,
          "vring_ratio": abs(vr_p - vr_m) / (2 * DC_DV), "pv": pv_qs}
    emit("ripple_dc_kvdd_mhz_v", k_dc / 1e6)
    emit("ripple_dc_outp_delay_ps_v", d_od * 1e12)
    # the fb path, sampled once a reference period: the dividers' delay and the pump's offset
    d_fb = (abs(s_div) + abs(s_spo)) * RIPPLE_PK
    emit("ripple_div_delay_ps_v", s_div * 1e12)
    emit("ripple_spo_ps_v", s_spo * 1e12)
    emit("ripple_fb_path_pp_ps", 2 * d_fb * 10 ** (fig["peaking_db"] / 20) * 1e12)

    table = dict(rip)
    table[F_QS] = qs
    pp = {}
    rows = []
    for fm in sorted(table):
        r_ = table[fm]
        h = h_of(fm)
        y = mr.closed_loop_tie(r_["X_div"], r_["X_out"], h)
        z = abs(h_of(max(mr.alias(fm, FREF), 1e3))) * d_fb
        hac = complex(np.interp(math.log(fm), np.log(f_ac), h_ac.real)
                      + 1j * np.interp(math.log(fm), np.log(f_ac), h_ac.imag))
        t = tag(fm)
        fig_fm = {
            "kvdd_mhz_v": abs(r_["F_out"]) / RIPPLE_PK / 1e6,
            "kvdd_div_mhz_v": abs(r_["F_div"]) / RIPPLE_PK / 1e6,
            "kvdd_ring_mhz_v": abs(r_["F_ring"]) / RIPPLE_PK / 1e6,
            "kvdd_ac_mhz_v": abs(hac) * kvring / 1e6,
            "vring_pct": r_["vring_ratio"] * 100,
            "h": abs(h), "1mh": abs(1 - h),
            "ring_pp_ps": mr.tie_pp(r_["X_ring"]) * 1e12,
            "open_pp_ps": mr.tie_pp(r_["X_out"]) * 1e12,
            "buf_pp_ps": mr.tie_pp(r_["X_out"] - r_["X_ring"]) * 1e12,
            "loop_pp_ps": mr.tie_pp(y) * 1e12,
            "fb_pp_ps": 2 * z * 1e12,
        }
        pp[fm] = mr.tie_pp(y) + 2 * z
        fig_fm["tie_pp_ps"] = pp[fm] * 1e12
        for k, v in fig_fm.items():
            emit("ripple_%s_%s" % (k, t), v)
        rows.append([fm / 1e6] + [fig_fm[k] for k in sorted(fig_fm)])
    names = ["fm_mhz"] + sorted(fig_fm)
    np.savetxt(folder / "ripple.csv", np.array(rows), delimiter=",", fmt="%.6g",
               header=",".join(names), comments="")
    emit("ripple_ac_1mhz_over_100khz", abs(complex(h_ac[np.argmin(np.abs(f_ac - 1e6))]))
         / abs(complex(h_ac[0])))
    fs = sorted(pp)
    i, v = mr.worst([pp[f] for f in fs])
    emit("ripple_jitter_ps", v * 1e12)
    emit("ripple_worst_mhz", fs[i] / 1e6)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, mr.RippleError, RippleBenchError,
            vco.BenchError, ml.LoopError, ValueError) as e:
        print("ripple bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
