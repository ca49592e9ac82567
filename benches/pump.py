"""Pump bench: detector + charge pump + loop filter (with bias and vmid), one corner.

Every block is the transistor subcircuit of analog/ (through $SIGNOFF_NETLIST); ref, fb and
every control reach the pins through two kit inverters from sources with real edges
(benches/drive.py). The bias block feeds the pump (ib_cp); its other two outputs are loaded by
4-fin NMOS diodes as their consumers are. vctrl also carries a stand-in for the regulator's
input device (128 fins, gate only). Runs, one after another, at the corner of $SIGNOFF_HEADER,
the decks that the rows spur and pfd_flags read:

 trim               the pump servo's trim (tg) at vctrl = 0.40 V, detector in reset: the
                    operating point of a 0.2 ns deck; found once, passed to the ramps.
 lock_ramp_up / _dn ref (fb) gives one edge and the other stays low: up (dn) is held and the
                    pump charges (discharges) the real filter through 0.40 V only, from 0.13 V
                    below (above), 0.3 us x rfac x cfac. Icp = the filter's capacitor currents
                    averaged over the 10 mV bin at 0.40 V (the whole window's ramp gave the
                    same to 0.02 % at tt: doc/notes/pump-cpu.md); the lock's offset uses it.
 flags              ref and fb with set edges, four reference cycles a case: fb lagging and
                    leading by 300 ps (wide, > tw) and 60 ps (narrow, < tw), dn stuck (ref
                    dead), up stuck (fb dead), rstb low, and a wake (rstb released just after a
                    ref edge, pump enabled, fb in phase). The flags are read at the nominal ref
                    edges 2..4 of each case, where the logic samples them (the decisions of
                    cycles 1..3); each wrong value is a flag error, and so is an up or dn
                    pulse while rstb is low or before the wake edge. 20 ps largest step.
 lock0 / lock       ref and fb at 250 MHz, vctrl at 0.40 V, at a 5 ps largest step: lock0
                    (twelve cycles) with fb in phase gives the net charge a cycle, lock (nine)
                    with fb moved by the offset that cancels it (the static phase offset of the
                    closed loop), both over the last four cycles (the 16-cycle runs' last eight
                    gave the same charge to 0.16 % and ripple to 0.6 % at slow, 0.1 % at tt).
                    The spur comes from lock: the ripple a net charge of a few 0.001 fC leaves,
                    it moves by up to 40 % with a 0.01 ps step of the offset (the resolution of
                    the fb source's delay), so lock0 runs long enough to place it.
 kvco               ring decks (benches/vco.py), below.

Spur: the 250 MHz Fourier component A of vctrl over the last 4 cycles of lock (linear trend
removed), spur_dbc = 20 log10(Kvco A / (2 fref)) (narrow-band FM: sideband/carrier = beta/2,
beta = Kvco A / fref). Kvco: with the regulator, ring and buffer cells in this bench's netlist,
the largest slope over 0.35..0.45 V in the band nearest 16 x fref at 0.40 V and its
neighbours, from the ring bench's decks (the band found by bisection, each deck counting 10
cycles), and kvco_measured = 1; without them KVCO_GHZ_V, the top of the 10-25 GHz/V span
budgeted for the ring (architecture, R7), and kvco_measured = 0.

Prints: spur_dbc, ripple_uv, spo_ps, residual_fc, icp_up_ua, icp_dn_ua, tau_w_ps,
reset_delay_ps, flag_errors, flag_checks, wake_dv_mv, kvco_ghz_v, kvco_measured, cpu_s.

With MULVANE_PUMP_ALL=1 (make pump-all) it goes on to the datasheet's decks that no row
reads, and prints their figures too:

 ramp_up / ramp_dn  held up (dn) through the whole control window: Icp(vctrl) averaged over
                    10 mV bins; Icp*R = v(vctrl) - v(c1), the drop across the filter's R:
                    icp_r_mv, mismatch_pct, vctrl_top_v.
 standby            from the running state, cp_en = 0, then pfd_rstb = 0, then the bias off
                    (its enable is reg_en at the top level); vctrl floats on the filter for
                    10 us (5 ns largest step: nothing switches after 20 ns). Leakage = mean
                    capacitor current over the last 9 us; droop = vctrl at 50 ns less at the
                    end: leak_na, droop_mv.
 wake_trim          detector in reset (up = dn = 0): cp_en = 0, the bias off for 10 us, the
                    bias on and cp_en 56 ns later (the logic's wake order); the up source
                    (Nup_cs + the servo's trim Nut) and the down sink read as device currents,
                    averaged over a reference period. wake_up_settle_ns / wake_dn_settle_ns:
                    from the bias's enable until each stays within 5 % of its value before
                    standby (design review R23).

With MULVANE_STEPS=1 it runs instead the step proof (steps_proof): the flag deck at 20 ps and
at 10 ps, printing steps_* lines.
"""
import re
import os
import sys

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import measure, spice
from benches import drive, vco

FREF = 250e6
TREF = 1 / FREF
KVCO_GHZ_V = 25.0            # oscillator gain used for the spur (see the module text)
V_LOCK = 0.40                # control voltage of the lock runs
WINDOW = (0.30, 0.50)        # control window, for the mismatch
WIDE, NARROW = 300e-12, 60e-12   # phase errors of the flag cases: > tw and < tw at every corner
CASE_CYCLES = 4
# The bench's steps and lengths (MULVANE_STEPS=1 reruns the step proof: steps_proof):
FLAG_STEP = 20e-12           # largest step of the flag deck (10 ps before: same decisions, tw)
# largest step of lock0 / lock, as before: the ripple in lock is what a net charge of a few
# 0.001 fC a cycle leaves, and moves by up to 40 % between offsets 0.02 ps apart (the fb
# source's delay is written to 0.01 ps), at 5 ps as at 20 ps; at 20 ps lock0's charge moved
# the offset by 1 % (0.012 ps), two quanta, and the spur by 1.8 dB at tt (doc/notes/pump-cpu.md)
LOCK_STEP = 5e-12
LOCK0_CYCLES = 12            # reference cycles of lock0 (its charge sets the offset: at slow
                             # nine cycles left it 0.5 % short of the 16-cycle run's, twelve 0.16 %)
LOCK_CYCLES = 9              # and of lock (the ripple: 0.6 % at slow with nine)
LOCK_WINDOW = 4              # the last four whole cycles, over which charge and ripple are taken


def deck(c, name, waves, ic, tstop, maxstep, vectors, clocks="", alters="", more_ic="",
         method="trap"):
    """One deck: bias, vmid, pfd, cp, lpf; WAVES maps each control to a level or steps;
    ALTERS: ngspice control lines run before the transient (threshold shifts, benches/match.py);
    MORE_IC: further `v(node)=value` terms of the .ic line; METHOD: the integration method."""
    lines = ["* Mulvane pump bench: %s, corner %s" % (name, c["corner"]),
             spice.preamble(c).rstrip(),
             drive.kit_cells().rstrip(),
             "Vdd vdd 0 {vdd}"]
    if clocks:
        lines.append(clocks.rstrip())
    for net in ("ref", "fb"):
        if net in waves:
            lines.append(drive.ctrl(net, waves[net], size="x2").rstrip())
    for net in ("rstb", "cp_en", "preset", "bias_en"):
        lines.append(drive.ctrl(net, waves[net]).rstrip())
    lines += [
        "Xbias vdd 0 bias_en ib_cp ib_reg bias",
        "Nld_reg ib_reg ib_reg 0 0 nmos_lvt nfin=4 l=42n",
        "Xvmid vdd 0 preset vmid vmid",
        "Xpfd vdd 0 ref fb rstb up upb dn dnb lup ldn pfd",
        "Xcp vdd 0 up upb dn dnb cp_en ib_cp vctrl cp",
        "Xlpf vdd 0 vctrl preset vmid lpf",
        "* the regulator's input device on vctrl (gate only)",
        "Nld_vc 0 vctrl 0 0 nmos_lvt nfin=128 l=21n",
        "* the logic's flag inputs",
        "Nld_lup 0 lup 0 0 nmos_lvt nfin=2 l=20n",
        "Nld_ldn 0 ldn 0 0 nmos_lvt nfin=2 l=20n",
    ]
    for net in ("ib_cp", "ib_reg", "vmid", "up", "upb", "dn", "dnb", "vctrl", "lup",
                "ldn"):
        lines.append("Cw_%s %s 0 {cwire}" % (net, net))
    lines += [(".ic v(xlpf.c1)=%.5f v(vctrl)=%.5f " % (ic, ic) + more_ic).rstrip(),
              ".option method=%s chgtol=1e-17 itl1=500 rshunt=1e11" % method,
              ".control",
              "save %s" % " ".join(vectors)] + ([alters.rstrip()] if alters else []) + [
              "tran 1p %.6g 0 %.4g" % (tstop, maxstep),
              "wrdata wave.dat %s" % " ".join(vectors),
              "echo mulvane_run_complete",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(c, name, waves, ic, tstop, maxstep, vectors, clocks="", alters="", more_ic="",
        method="trap"):
    """Run one deck in its own folder; return the columns [t, *vectors] checked for length."""
    folder = c["dir"] / "pump" / name
    spice.run(deck(c, name, waves, ic, tstop, maxstep, vectors, clocks, alters, more_ic, method),
              folder, name)
    cols = spice.read_wrdata(folder / "wave.dat", len(vectors))
    if cols[0][-1] < tstop * (1 - 1e-6) - maxstep:
        raise spice.SpiceError("%s: run stopped at %g s of %g s" % (name, cols[0][-1], tstop))
    # an operating point that fell back to a pseudo-transient may drop the .ic: check it held
    v0 = cols[1 + list(vectors).index("v(vctrl)")][0]
    if abs(v0 - ic) > 1e-3:
        raise spice.SpiceError("%s: vctrl starts at %.4f V, not at its .ic %.4f V" % (name, v0, ic))
    return cols


def mean_over(t, x, t0, t1):
    """Time average of X between T0 and T1 (trapezoid), from the samples inside."""
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 3:
        raise measure.MeasureError("fewer than three samples in %g..%g s" % (t0, t1))
    return np.trapezoid(x[w], t[w]) / (t[w][-1] - t[w][0])


CAPS = ("@c.xlpf.c1[i]", "@c.xlpf.c2[i]")


HARMONICS = 20


def tone(t, x, f, a, b, per_cycle=2000):
    """Amplitude (peak) of the component of X at F over [A, B], a whole number of periods.

    X is resampled uniformly (PER_CYCLE points a period) and fitted by least squares with a
    straight line (a loop in lock has no drift; the bench's open loop may have a little) and
    the first HARMONICS harmonics of F together: a ramp alone is not orthogonal to a sine, so
    removing it first would take part of the tone. Returns the fitted amplitude at F. Raises
    MeasureError for a window that is not a whole number (>= 2) of periods or that the samples
    do not cover.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    n = (b - a) * f
    if n < 2 - 1e-6 or abs(n - round(n)) > 1e-3:
        raise measure.MeasureError("window of %.4f periods: need a whole number >= 2" % n)
    if len(t) < 2 or t[0] > a + 1e-15 or t[-1] < b - 1e-15 or len(t) != len(x):
        raise measure.MeasureError("samples do not cover the window")
    tu = np.linspace(a, b, int(round(n)) * per_cycle, endpoint=False)
    xu = np.interp(tu, t, x)
    u = (tu - (a + b) / 2) / (b - a)
    cols = [np.ones_like(u), u]
    for k in range(1, HARMONICS + 1):
        cols += [np.cos(2 * np.pi * k * f * tu), np.sin(2 * np.pi * k * f * tu)]
    coef = np.linalg.lstsq(np.array(cols).T, xu, rcond=None)[0]
    return float(np.hypot(coef[2], coef[3]))


def spur_dbc(kvco_hz_v, amp_v, fref):
    """Reference spur (dBc) of a VCO of gain KVCO driven by a ripple AMP (peak) at FREF.

    Narrow-band FM: beta = Kvco A / fref, each sideband beta/2 of the carrier.
    """
    if not (kvco_hz_v > 0 and amp_v > 0 and fref > 0):
        raise measure.MeasureError("spur needs a positive gain, ripple and frequency")
    return 20 * np.log10(kvco_hz_v * amp_v / (2 * fref))


def trim_at(c, v):
    """The pump servo's trim voltage (v(xcp.tg), gate of the up source's trimmed half) with vctrl at V, the pump enabled and
    the detector in reset (up and dn low): the operating point of a 0.2 ns deck."""
    waves = {"ref": 0, "fb": 0, "rstb": 0, "cp_en": 1, "preset": 0, "bias_en": 1}
    t, vc, tg = run(c, "trim", waves, v, 0.2e-9, 0.05e-9, ("v(vctrl)", "v(xcp.tg)"))
    if not 0.0 < tg[0] < c["vdd"]:
        raise measure.MeasureError("trim: tg %.4f V out of the supply" % tg[0])
    return float(tg[0])


def ramp(c, sign, v0=None, tstop=None, trim=None, name=None):
    """Held up (sign +1) or dn (-1) through the window: (vctrl bins, I in A, I*R in V, top).

    V0 (the .ic of vctrl and c1) and TSTOP (before the corner's rfac x cfac) default to the
    whole window's ramp; TRIM, the servo's trim at the lock point (trim_at), is found here
    when not given; NAME, the deck's, defaults to ramp_up or ramp_dn."""
    scale = c["rfac"] * c["cfac"]
    if sign > 0:
        waves = {"ref": [(1e-9, 1)], "fb": 0}
        v0d, tstopd, named = 0.19, 1.2e-6, "ramp_up"
    else:
        waves = {"ref": 0, "fb": [(1e-9, 1)]}
        # starts near the top: the held dn pulls vctrl down by Icp*R at once (79 mV at slow
        # with R = 2.0 kOhm, before its 1.975 kOhm trim), and the ramp must still cover the window's top
        v0d, tstopd, named = c["vdd"] - 0.03, 1.1e-6, "ramp_dn"
    v0 = v0d if v0 is None else v0
    name = name or named
    tstop = (tstopd if tstop is None else tstop) * scale
    waves.update(rstb=[(0.3e-9, 1)], cp_en=1, preset=0, bias_en=1)
    # the pump's servo holds its trim (tg, the up source's trimmed half) through a held pulse;
    # started at the ramp's own .ic it would be set where one side has no headroom (0.19 V, or
    # vdd - 30 mV), not where the loop leaves it. Both ramps start it at its value at the lock
    # point (trim_at), as the preset leaves it (the servo runs through the preset with the
    # currents into dm).
    more = "v(xcp.tg)=%.5f" % (trim_at(c, V_LOCK) if trim is None else trim)
    t, vc, c1, i1, i2 = run(c, name, waves, v0, tstop, 0.2e-9,
                            ("v(vctrl)", "v(xlpf.c1)") + CAPS, more_ic=more)
    cur = sign * (i1 + i2)                  # current into the filter, positive for up
    keep = t > 20e-9                        # after the pump's first edge has settled
    t, vc, c1, cur = t[keep], vc[keep], c1[keep], cur[keep]
    if np.any(np.diff(vc) * sign < -2e-4):
        raise measure.MeasureError("%s: vctrl not monotonic" % name)
    bins = np.arange(0.28, min(0.56, c["vdd"] - 0.09), 0.01)
    icp, ir = [], []
    for b in bins:
        w = np.nonzero(np.abs(vc - b) <= 0.005)[0]
        if len(w) < 3:
            icp.append(np.nan)
            ir.append(np.nan)
            continue
        icp.append(mean_over(t, cur, t[w[0]], t[w[-1]]))
        ir.append(mean_over(t, sign * (vc - c1), t[w[0]], t[w[-1]]))
    return bins, np.array(icp), np.array(ir), (vc, cur)


LOCK_RAMP_DV = 0.13          # the lock point's ramps start this far from V_LOCK (c1 and vctrl)
LOCK_RAMP_T = 0.3e-6         # and run this long (times rfac x cfac)


def icp_lock(c, trim):
    """Icp up and down at V_LOCK (A): held ramps through V_LOCK's 10 mV bin only, each started
    LOCK_RAMP_DV away (the held pulse moves vctrl by Icp*R, 73 to 83 mV, at once), the servo's
    trim TRIM. Raises MeasureError when a ramp does not pass the whole bin after its first 20 ns."""
    out = []
    for sign in (+1, -1):
        bins, icp, _, (vc, _) = ramp(c, sign, V_LOCK - sign * LOCK_RAMP_DV, LOCK_RAMP_T,
                                     trim, "lock_ramp_" + ("up" if sign > 0 else "dn"))
        k = int(np.argmin(np.abs(bins - V_LOCK)))
        if not (np.min(vc) < V_LOCK - 0.006 and np.max(vc) > V_LOCK + 0.006):
            raise measure.MeasureError("lock ramp (%+d) from %.3f V to %.3f V: does not pass %.3f V"
                                       " +-5 mV" % (sign, vc[0], vc[-1], V_LOCK))
        out.append(icp[k])
    return out[0], out[1]


def pump_figures(c, trim=None):
    """The whole window's held ramps (TRIM as ramp's): Icp, Icp*R at V_LOCK, mismatch, top."""
    bu, iu, iru, (vcu, curu) = ramp(c, +1, trim=trim)
    bd, idn, ird, _ = ramp(c, -1, trim=trim)
    if len(bu) != len(bd):
        raise measure.MeasureError("ramp bins differ")
    win = (bu >= WINDOW[0] - 1e-9) & (bu <= WINDOW[1] + 1e-9)
    if np.any(np.isnan(iu[win])) or np.any(np.isnan(idn[win])):
        raise measure.MeasureError("a ramp did not cover the control window %s" % (WINDOW,))
    k = int(np.argmin(np.abs(bu - V_LOCK)))
    mism = np.abs(iu[win] - idn[win]) / ((iu[win] + idn[win]) / 2) * 100
    # highest vctrl the held pump reaches while its current is still half its mid-window value
    half = np.nonzero(curu >= 0.5 * iu[k])[0]
    top = float(vcu[half[-1]])
    return {"icp_up": iu[k], "icp_dn": idn[k], "icp_r": (iru[k] + ird[k]) / 2,
            "mismatch": float(np.max(mism)), "top": top}


def standby(c):
    waves = {"ref": 0, "fb": 0, "rstb": [(0.3e-9, 1), (10e-9, 0)],
             "cp_en": [(0, 1), (5e-9, 0)], "preset": 0, "bias_en": [(0, 1), (20e-9, 0)]}
    tstop = 10.05e-6
    # nothing switches after 20 ns: a 5 ns largest step. Gear: with trap the bias's turn-off
    # at 20 ns stopped the run ("timestep too small" on the reference driver's node) at
    # cold_slow, and at fast with the pump's standby parks; gear ran through at both (scratch
    # copies; the note "pump: the standby entry at -40 C")
    t, vc, i1, i2 = run(c, "standby", waves, V_LOCK, tstop, 5e-9, ("v(vctrl)",) + CAPS,
                        method="gear")
    leak = -mean_over(t, i1 + i2, 1.05e-6, tstop)      # out of vctrl: positive
    droop = np.interp(50e-9, t, vc) - np.interp(tstop, t, vc)
    return leak, droop


WAKE_STANDBY = 10e-6         # standby before the wake, as the relock row's
WAKE_CP_EN = 56e-9           # the logic's wake: cp_en 14 reference edges after the bias's enable
WAKE_AFTER = 600e-9          # run on after the bias's enable
WAKE_TOL = 0.05              # "returned": within 5 % of the value before standby, for good
WAKE_AVG = TREF              # currents averaged over one reference period before judging
WAKE_STEP = 0.2e-9           # largest time step of the wake deck: at fast, 1 ns stopped at the bias's
                             # turn-on ("timestep too small" on vctrl, both orders; gear)
WAKE_METHOD = "gear"


def moving_mean(t, x, span, dt=0.1e-9):
    """X resampled every DT and averaged over the SPAN before each point: (times, means),
    the first point SPAN after the first sample."""
    tu = np.arange(t[0], t[-1] + dt / 2, dt)
    xu = np.interp(tu, t, x)
    n = int(round(span / dt))
    if n < 1 or len(xu) <= n:
        raise measure.MeasureError("moving mean of %g s over %g s of samples" % (span, t[-1] - t[0]))
    c = np.concatenate(([0.0], np.cumsum(xu)))
    return tu[n:], (c[n + 1:] - c[1:-n]) / n


def settle_time(t, x, x0, t0, tol=WAKE_TOL):
    """Time from T0 after which X stays within TOL of X0 (relative), to the end of the samples.

    Raises MeasureError when X is still outside at the last sample, or X0 is not positive.
    """
    if not x0 > 0:
        raise measure.MeasureError("reference value %r is not positive" % x0)
    w = t >= t0
    if np.count_nonzero(w) < 3:
        raise measure.MeasureError("fewer than three samples after %g s" % t0)
    tw, xw = t[w], x[w]
    out = np.nonzero(np.abs(xw / x0 - 1) > tol)[0]
    if len(out) and out[-1] == len(xw) - 1:
        raise measure.MeasureError("not back within %.0f %% by the run's end" % (tol * 100))
    return 0.0 if not len(out) else float(tw[out[-1] + 1] - t0)


def wake_trim(c):
    """The pump's currents through a standby and wake, detector in reset (up = dn = 0):
    (up settle, dn settle) in s from the bias's enable, each the time after which the up
    source (Nup_cs + its trim Nut) or the down sink stays within WAKE_TOL of its value before
    standby. cp_en follows the logic's wake order (WAKE_CP_EN after the bias)."""
    t_w = 20e-9 + WAKE_STANDBY
    waves = {"ref": 0, "fb": 0, "rstb": 0, "preset": 0,
             "cp_en": [(0, 1), (5e-9, 0), (t_w + WAKE_CP_EN, 1)],
             "bias_en": [(0, 1), (20e-9, 0), (t_w, 1)]}
    tstop = t_w + WAKE_AFTER
    vec = ("v(vctrl)", "@n.xcp.nup_cs[ids]", "@n.xcp.nut[ids]", "@n.xcp.ndn_cs[ids]")
    # gear, as the standby deck (the bias's turn-off at -40 C)
    t, vc, iu1, iu2, idn = run(c, "wake_trim", waves, V_LOCK, tstop, WAKE_STEP, vec,
                               method=WAKE_METHOD)
    iup, idn = -(iu1 + iu2), idn              # PMOS ids is negative: current out of vdd
    up0, dn0 = mean_over(t, iup, 1e-9, 4e-9), mean_over(t, idn, 1e-9, 4e-9)
    # averaged over a reference period: the steps of en's switching last picoseconds and are
    # not what the loop integrates
    tu, mu = moving_mean(t, iup, WAKE_AVG)
    td, md = moving_mean(t, idn, WAKE_AVG)
    return settle_time(tu, mu, up0, t_w), settle_time(td, md, dn0, t_w)


def flag_sequence(c, alters="", maxstep=10e-12):
    """The flag cases at largest step MAXSTEP: returns (errors, checks, tau_w, wake_dv)."""
    t0 = 2e-9
    # After a stuck dn the detector holds dn high, so ref's return must come with fb leading
    # (a lagging fb would read as fb leading by a period less the lag: a correct wide dn);
    # after a stuck up, fb returns lagging.
    cases = [("lag_wide", WIDE, (1, 0)), ("lag_narrow", NARROW, (0, 0)),
             ("lead_wide", -WIDE, (0, 1)), ("lead_narrow", -NARROW, (0, 0)),
             ("dn_stuck", "ref_dead", (0, 1)), ("recover1", -NARROW, (0, 0)),
             ("up_stuck", "fb_dead", (1, 0)), ("recover2", NARROW, (0, 0)),
             ("rstb_low", WIDE, (0, 0)), ("wake", 0.0, (0, 0))]
    ref, fb = [], []
    k = 0
    spans = []
    t_rst_low = t_wake = None
    for name, d, want in cases:
        first = k
        for _ in range(CASE_CYCLES):
            tr = t0 + k * TREF
            if d != "ref_dead":
                ref += [(tr, 1), (tr + TREF / 2, 0)]
            if d != "fb_dead":
                dd = 0.0 if d == "ref_dead" else d
                fb += [(tr + dd, 1), (tr + dd + TREF / 2, 0)]
            k += 1
        spans.append((name, first, k, want))
        if name == "rstb_low":
            t_rst_low = t0 + first * TREF - TREF / 4
        if name == "wake":
            t_wake = t0 + first * TREF + 30e-12     # just after the ref edge, as a flop would
    ref.sort()
    fb.sort()
    tstop = t0 + (k + 1) * TREF
    waves = {"ref": ref, "fb": fb, "rstb": [(0.3e-9, 1), (t_rst_low, 0), (t_wake, 1)],
             "cp_en": 1, "preset": 0, "bias_en": 1}
    vec = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(lup)", "v(ldn)", "v(xpfd.refd)",
           "v(vctrl)")
    t, vr, vf, vu, vd, vlu, vld, vrd, vc = run(c, "flags", waves, V_LOCK, tstop, maxstep, vec,
                                                   alters=alters)
    h = c["vdd"] / 2
    errors = checks = 0
    for name, first, last, want in spans:
        # the logic samples at ref edges first+1 .. last-1: the decisions of cycles
        # first .. last-2 of the case. (At edge `last` a case with fb leading by more than tw
        # already shows its own ldn: fb + tw comes before that ref edge.)
        for j in range(first + 1, last):
            ts = t0 + j * TREF
            got = (int(np.interp(ts, t, vlu) > h), int(np.interp(ts, t, vld) > h))
            for g, w_ in zip(got, want):
                checks += 1
                errors += int(g != w_)
        if name in ("rstb_low", "wake"):
            # held clear: up and dn stay low while rstb is low; at wake no stale up
            a = t0 + first * TREF + (0.2e-9 if name == "rstb_low" else 0)
            b = t0 + last * TREF if name == "rstb_low" else t_wake + 0.2e-9
            w = (t >= a) & (t <= b)
            checks += 2
            errors += int(np.max(vu[w]) > h) + int(np.max(vd[w]) > h)
    er = measure.edges(t, vr, h, True)
    erd = measure.edges(t, vrd, h, True)
    taus = []
    for e in er:
        nxt = erd[(erd > e) & (erd < e + TREF / 2)]
        if len(nxt):
            taus.append(nxt[0] - e)
    if len(taus) < 8:
        raise measure.MeasureError("too few delayed ref edges for tw")
    v_before = np.interp(t_wake - 0.1e-9, t, vc)
    v_after = np.interp(t_wake + CASE_CYCLES * TREF - 0.2e-9, t, vc)
    return errors, checks, float(np.median(taus)), (v_after - v_before)


def lock_run(c, name, offset, cycles=16, alters="", maxstep=5e-12, window=8):
    """ref and fb at 250 MHz from vctrl at V_LOCK, fb OFFSET late, CYCLES reference cycles at
    largest step MAXSTEP: (net charge into the filter a cycle, 250 MHz amplitude of vctrl,
    median up/dn overlap or None), the first two over the last WINDOW whole cycles."""
    t0 = 1e-9
    clocks = drive.clock("ref", TREF, t0) + drive.clock("fb", TREF, t0 + offset)
    waves = {"rstb": [(0.3e-9, 1)], "cp_en": 1, "preset": 0, "bias_en": 1}
    tstop = t0 + cycles * TREF + 0.2e-9
    vec = ("v(ref)", "v(up)", "v(dn)", "v(vctrl)") + CAPS
    t, vr, vu, vd, vc, i1, i2 = run(c, name, waves, V_LOCK, tstop, maxstep, vec, clocks,
                                    alters)
    h = c["vdd"] / 2
    # the last WINDOW whole cycles, from a point between pulses (half a period after a ref edge)
    er = measure.edges(t, vr, h, True)
    if len(er) < cycles - 1 or len(er) < window + 2:
        raise measure.MeasureError("%s: %d ref edges of %d" % (name, len(er), cycles))
    a, b = er[-(window + 1)] + TREF / 2, er[-1] + TREF / 2
    if b > t[-1]:
        a, b = er[-(window + 2)] + TREF / 2, er[-2] + TREF / 2
    q = mean_over(t, i1 + i2, a, b) * TREF        # net charge into the filter a cycle
    amp = tone(t, vc, FREF, a, b)
    # up/dn overlap of the in-phase pulses (reset delay): later rise to earlier fall
    ov = []
    eur, edr = measure.edges(t, vu, h, True), measure.edges(t, vd, h, True)
    euf, edf = measure.edges(t, vu, h, False), measure.edges(t, vd, h, False)
    for e in er[-window:]:
        r1 = eur[(eur > e - 0.5e-9) & (eur < e + 0.5e-9)]
        r2 = edr[(edr > e - 0.5e-9) & (edr < e + 0.5e-9)]
        if len(r1) and len(r2):
            rise = max(r1[0], r2[0])
            f1, f2 = euf[euf > rise], edf[edf > rise]
            if len(f1) and len(f2):
                ov.append(min(f1[0], f2[0]) - rise)
    return q, amp, (float(np.median(ov)) if ov else None)


KV_CYCLES = 10               # counted cycles of each ring deck (after its 1.6 ns start)
KV_BANDS = 8


def kvco(c):
    """Oscillator gain (Hz/V) for the spur, and whether it was measured at this corner.

    With the regulator and ring cells in this bench's netlist: the band nearest 16 x fref at
    0.40 V, found by bisection over the bands (f rises with the band: checked on the bands
    run; the ring bench's step rows judge every band), then in that band and its neighbours the slope
    over 0.35..0.45 V from the ring bench's decks (benches/vco.py); the largest is used. Each
    deck counts KV_CYCLES cycles and is sized from the bands already run. Without those cells,
    KVCO_GHZ_V (the top of the budgeted span) and 0.
    """
    if not re.search(r"^\.subckt\s+ring\b", vco._netlist_text(c), re.M | re.I):
        return KVCO_GHZ_V * 1e9, 0
    folder = c["dir"] / "pump" / "kvco"
    target = 16 * FREF
    f40 = {}

    def f_est(b):
        # from the nearest band run (a band step is 6 to 7 %), or None before the first
        if not f40:
            return None
        b0 = min(f40, key=lambda k: (abs(k - b), k))
        return f40[b0] * 1.07 ** (b - b0)

    def f_at(b):
        if b not in f40:
            est = f_est(b)
            f40[b] = vco.freq(c, folder, V_LOCK, b, f_guess=est and 0.9 * est,
                              cycles=KV_CYCLES)[0]
            run_b = sorted(f40)
            if any(f40[x] >= f40[y] for x, y in zip(run_b, run_b[1:])):
                raise measure.MeasureError("kvco: f at %.2f V does not rise with the band: %s"
                                           % (V_LOCK, ", ".join("band %d %.4f GHz" % (k, f40[k] / 1e9)
                                                                for k in run_b)))
        return f40[b]

    lo, hi = 0, KV_BANDS            # the first band at or above the target (KV_BANDS: none)
    while lo < hi:
        mid = (lo + hi) // 2
        if f_at(mid) >= target:
            hi = mid
        else:
            lo = mid + 1
    near = min((b for b in (lo - 1, lo) if 0 <= b < KV_BANDS),
               key=lambda b: abs(f_at(b) - target))
    best = 0.0
    for b in sorted({max(near - 1, 0), near, min(near + 1, KV_BANDS - 1)}):
        est = f_est(b)
        lo_f = vco.freq(c, folder, V_LOCK - 0.05, b, f_guess=0.7 * est, cycles=KV_CYCLES)[0]
        hi_f = vco.freq(c, folder, V_LOCK + 0.05, b, f_guess=0.9 * est, cycles=KV_CYCLES)[0]
        best = max(best, (hi_f - lo_f) / 0.10)
    if not best > 0:
        raise measure.MeasureError("oscillator gain not positive near the lock point")
    return best, 1


def steps_proof(c):
    """MULVANE_STEPS=1: the flag deck at the bench's step and at the step before the cut
    (10 ps), every other setting the bench's; prints steps_* lines. (The lock pair keeps its
    5 ps; its cut is in length: LOCK_CYCLES, LOCK_WINDOW.)"""
    e = spice.emit
    for tag, fstep in (("new", FLAG_STEP), ("old", 10e-12)):
        cs = dict(c, dir=c["dir"] / ("steps_" + tag))
        errors, checks, tau_w, wake_dv = flag_sequence(cs, maxstep=fstep)
        e("steps_flags_%s_ps" % tag, fstep * 1e12)
        e("steps_flag_errors_%s" % tag, errors, "%d")
        e("steps_flag_checks_%s" % tag, checks, "%d")
        e("steps_tau_w_ps_%s" % tag, tau_w * 1e12)
        e("steps_wake_dv_mv_%s" % tag, wake_dv * 1e3)
    spice.emit_cpu()


def main():
    c = spice.corner()
    if os.environ.get("MULVANE_STEPS") == "1":
        steps_proof(c)
        return
    tg = trim_at(c, V_LOCK)
    icp_up, icp_dn = icp_lock(c, tg)
    icp = (icp_up + icp_dn) / 2
    errors, checks, tau_w, wake_dv = flag_sequence(c, maxstep=FLAG_STEP)
    q0, _, _ = lock_run(c, "lock0", 0.0, LOCK0_CYCLES, maxstep=LOCK_STEP, window=LOCK_WINDOW)
    spo = -q0 / icp
    q1, amp, overlap = lock_run(c, "lock", spo, LOCK_CYCLES, maxstep=LOCK_STEP,
                                window=LOCK_WINDOW)
    if overlap is None:
        raise measure.MeasureError("no overlapping up/dn pulses in lock")
    kv, kv_measured = kvco(c)
    spur = spur_dbc(kv, amp, FREF)
    figs = [("spur_dbc", spur), ("ripple_uv", amp * 1e6), ("spo_ps", spo * 1e12),
            ("residual_fc", q1 * 1e15),
            ("icp_up_ua", icp_up * 1e6), ("icp_dn_ua", icp_dn * 1e6),
            ("tau_w_ps", tau_w * 1e12), ("reset_delay_ps", overlap * 1e12),
            ("flag_errors", errors), ("flag_checks", checks), ("wake_dv_mv", wake_dv * 1e3),
            ("kvco_ghz_v", kv / 1e9), ("kvco_measured", kv_measured)]
    if os.environ.get("MULVANE_PUMP_ALL") == "1":
        # the datasheet's figures that no row reads (make pump-all)
        p = pump_figures(c, tg)
        leak, droop = standby(c)
        wake_up, wake_dn = wake_trim(c)
        figs += [("icp_r_mv", p["icp_r"] * 1e3), ("mismatch_pct", p["mismatch"]),
                 ("vctrl_top_v", p["top"]), ("leak_na", leak * 1e9), ("droop_mv", droop * 1e3),
                 ("wake_up_settle_ns", wake_up * 1e9), ("wake_dn_settle_ns", wake_dn * 1e9)]
    for name, v in figs:
        if not np.isfinite(v):
            raise measure.MeasureError("%s is not finite" % name)
    for name, v in figs:
        spice.emit(name, v)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, OSError) as e:
        print("pump bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
