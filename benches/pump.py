"""Pump bench: detector + charge pump + loop filter (with bias and vmid), one corner.

Every block is the transistor subcircuit of analog/ (through $SIGNOFF_NETLIST); ref, fb and
every control reach the pins through two kit inverters from sources with real edges
(benches/drive.py). The bias block feeds the pump (ib_cp); its other two outputs are loaded by
4-fin NMOS diodes as their consumers are. vctrl also carries a stand-in for the regulator's
input device (128 fins, gate only). Runs, one after another, at the corner of $SIGNOFF_HEADER:

 ramp_up / ramp_dn  ref (fb) gives one edge and the other stays low: up (dn) is held and the
                    pump charges (discharges) the real filter through the control window.
                    Icp(vctrl) = the filter's capacitor currents, averaged over 10 mV bins;
                    Icp*R = v(vctrl) - v(c1), the drop across the filter's R.
 standby            from the running state, cp_en = 0, then pfd_rstb = 0, then the bias off
                    (its enable is reg_en at the top level); vctrl floats on the filter for
                    10 us (5 ns largest step: nothing switches after 20 ns). Leakage = mean
                    capacitor current over the last 9 us; droop = vctrl at 50 ns less at the
                    end.
 wake_trim          detector in reset (up = dn = 0): cp_en = 0, the bias off for 10 us, the
                    bias on and cp_en 56 ns later (the logic's wake order); the up source
                    (Nup_cs + the servo's trim Nut) and the down sink read as device currents,
                    averaged over a reference period. wake_up_settle_ns / wake_dn_settle_ns:
                    from the bias's enable until each stays within 5 % of its value before
                    standby (design review R23).
 flags              ref and fb with set edges, four reference cycles a case: fb lagging and
                    leading by 300 ps (wide, > tw) and 60 ps (narrow, < tw), dn stuck (ref
                    dead), up stuck (fb dead), rstb low, and a wake (rstb released just after a
                    ref edge, pump enabled, fb in phase). The flags are read at the nominal ref
                    edges 2..4 of each case, where the logic samples them (the decisions of
                    cycles 1..3); each wrong value is a flag error, and so is an up or dn
                    pulse while rstb is low or before the wake edge.
 lock0 / lock       ref and fb at 250 MHz, vctrl at 0.40 V: lock0 with fb in phase gives the
                    net charge a cycle, lock with fb moved by the offset that cancels it (the
                    static phase offset of the closed loop). The spur comes from lock.

Spur: the 250 MHz Fourier component A of vctrl over the last 8 cycles of lock (linear trend
removed), spur_dbc = 20 log10(Kvco A / (2 fref)) (narrow-band FM: sideband/carrier = beta/2,
beta = Kvco A / fref). Kvco: with the regulator, ring and buffer cells in this bench's netlist,
the largest slope near the lock point from the ring bench's decks (benches/vco.py), and
kvco_measured = 1; without them KVCO_GHZ_V, the top of the 10-25 GHz/V span budgeted for the
ring (architecture, R7), and kvco_measured = 0.

Prints: spur_dbc, ripple_uv, spo_ps, icp_up_ua, icp_dn_ua, icp_r_mv, mismatch_pct,
vctrl_top_v, leak_na, droop_mv, tau_w_ps, reset_delay_ps, flag_errors, flag_checks,
wake_dv_mv, wake_up_settle_ns, wake_dn_settle_ns, kvco_ghz_v, kvco_measured.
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


def ramp(c, sign):
    """Held up (sign +1) or dn (-1) through the window: (vctrl bins, I in A, I*R in V, top)."""
    scale = c["rfac"] * c["cfac"]
    if sign > 0:
        waves = {"ref": [(1e-9, 1)], "fb": 0}
        v0, tstop, name = 0.19, 1.2e-6 * scale, "ramp_up"
    else:
        waves = {"ref": 0, "fb": [(1e-9, 1)]}
        # starts near the top: the held dn pulls vctrl down by Icp*R at once (79 mV at slow
        # with R = 2.0 kOhm, before its 1.975 kOhm trim), and the ramp must still cover the window's top
        v0, tstop, name = c["vdd"] - 0.03, 1.1e-6 * scale, "ramp_dn"
    waves.update(rstb=[(0.3e-9, 1)], cp_en=1, preset=0, bias_en=1)
    # the pump's servo holds its trim (tg, the up source's trimmed half) through a held pulse;
    # started at the ramp's own .ic it would be set where one side has no headroom (0.19 V, or
    # vdd - 30 mV), not where the loop leaves it. Both ramps start it at its value at the lock
    # point (trim_at), as the preset leaves it (the servo runs through the preset with the
    # currents into dm).
    more = "v(xcp.tg)=%.5f" % trim_at(c, V_LOCK)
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


def pump_figures(c):
    bu, iu, iru, (vcu, curu) = ramp(c, +1)
    bd, idn, ird, _ = ramp(c, -1)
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


def flag_sequence(c, alters=""):
    """The flag cases: returns (errors, checks, tau_w, wake_dv)."""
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
    t, vr, vf, vu, vd, vlu, vld, vrd, vc = run(c, "flags", waves, V_LOCK, tstop, 10e-12, vec,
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


def lock_run(c, name, offset, cycles=16, alters=""):
    t0 = 1e-9
    clocks = drive.clock("ref", TREF, t0) + drive.clock("fb", TREF, t0 + offset)
    waves = {"rstb": [(0.3e-9, 1)], "cp_en": 1, "preset": 0, "bias_en": 1}
    tstop = t0 + cycles * TREF + 0.2e-9
    vec = ("v(ref)", "v(up)", "v(dn)", "v(vctrl)") + CAPS
    t, vr, vu, vd, vc, i1, i2 = run(c, name, waves, V_LOCK, tstop, 5e-12, vec, clocks, alters)
    h = c["vdd"] / 2
    # the last 8 whole cycles, from a point between pulses (half a period after a ref edge)
    er = measure.edges(t, vr, h, True)
    if len(er) < cycles - 1:
        raise measure.MeasureError("%s: %d ref edges of %d" % (name, len(er), cycles))
    a, b = er[-9] + TREF / 2, er[-1] + TREF / 2
    if b > t[-1]:
        a, b = er[-10] + TREF / 2, er[-2] + TREF / 2
    q = mean_over(t, i1 + i2, a, b) * TREF        # net charge into the filter a cycle
    amp = tone(t, vc, FREF, a, b)
    # up/dn overlap of the in-phase pulses (reset delay): later rise to earlier fall
    ov = []
    eur, edr = measure.edges(t, vu, h, True), measure.edges(t, vd, h, True)
    euf, edf = measure.edges(t, vu, h, False), measure.edges(t, vd, h, False)
    for e in er[-8:]:
        r1 = eur[(eur > e - 0.5e-9) & (eur < e + 0.5e-9)]
        r2 = edr[(edr > e - 0.5e-9) & (edr < e + 0.5e-9)]
        if len(r1) and len(r2):
            rise = max(r1[0], r2[0])
            f1, f2 = euf[euf > rise], edf[edf > rise]
            if len(f1) and len(f2):
                ov.append(min(f1[0], f2[0]) - rise)
    return q, amp, (float(np.median(ov)) if ov else None)


def kvco(c):
    """Oscillator gain (Hz/V) for the spur, and whether it was measured at this corner.

    With the regulator and ring cells in this bench's netlist: f(vctrl, band) from the ring
    bench's decks (benches/vco.py) at 0.40 V in every band; in the band nearest 16 x fref and
    its neighbours, the slope over 0.35..0.45 V; the largest is used. Without those cells,
    KVCO_GHZ_V (the top of the budgeted span) and 0.
    """
    if not re.search(r"^\.subckt\s+ring\b", vco._netlist_text(c), re.M | re.I):
        return KVCO_GHZ_V * 1e9, 0
    folder = c["dir"] / "pump" / "kvco"
    f40 = [vco.freq(c, folder, V_LOCK, b)[0] for b in range(8)]
    near = int(np.argmin(np.abs(np.array(f40) - 16 * FREF)))
    best = 0.0
    for b in sorted({max(near - 1, 0), near, min(near + 1, 7)}):
        lo = vco.freq(c, folder, V_LOCK - 0.05, b)[0]
        hi = vco.freq(c, folder, V_LOCK + 0.05, b)[0]
        best = max(best, (hi - lo) / 0.10)
    if not best > 0:
        raise measure.MeasureError("oscillator gain not positive near the lock point")
    return best, 1


def main():
    c = spice.corner()
    figs = {}
    p = pump_figures(c)
    icp = (p["icp_up"] + p["icp_dn"]) / 2
    leak, droop = standby(c)
    wake_up, wake_dn = wake_trim(c)
    errors, checks, tau_w, wake_dv = flag_sequence(c)
    q0, _, _ = lock_run(c, "lock0", 0.0)
    spo = -q0 / icp
    q1, amp, overlap = lock_run(c, "lock", spo)
    if overlap is None:
        raise measure.MeasureError("no overlapping up/dn pulses in lock")
    kv, kv_measured = kvco(c)
    spur = spur_dbc(kv, amp, FREF)
    figs = [("spur_dbc", spur), ("ripple_uv", amp * 1e6), ("spo_ps", spo * 1e12),
            ("residual_fc", q1 * 1e15),
            ("icp_up_ua", p["icp_up"] * 1e6), ("icp_dn_ua", p["icp_dn"] * 1e6),
            ("icp_r_mv", p["icp_r"] * 1e3), ("mismatch_pct", p["mismatch"]),
            ("vctrl_top_v", p["top"]), ("leak_na", leak * 1e9), ("droop_mv", droop * 1e3),
            ("tau_w_ps", tau_w * 1e12), ("reset_delay_ps", overlap * 1e12),
            ("flag_errors", errors), ("flag_checks", checks), ("wake_dv_mv", wake_dv * 1e3),
            ("wake_up_settle_ns", wake_up * 1e9), ("wake_dn_settle_ns", wake_dn * 1e9),
            ("kvco_ghz_v", kv / 1e9), ("kvco_measured", kv_measured)]
    for name, v in figs:
        if not np.isfinite(v):
            raise measure.MeasureError("%s is not finite" % name)
    for name, v in figs:
        spice.emit(name, v)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError) as e:
        print("pump bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
