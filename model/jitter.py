"""Random jitter of the locked output at slow, by source. An estimate, labelled so everywhere.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter of the output is estimated from simulated sensitivities and device noise:

  ring        impulse sensitivity function (ISF) from small charge kicks in one transient of
              the regulator-and-ring deck (benches/vco.py) at the lock point, on one output
              node and one inner (drain) node of each load class; .noise of each device of
              those stages at POINTS bias points of the cycle, taken from the same transient.
  regulator   .noise of vring (regulator on the ring's average load), as frequency noise
              through the ring's Kvco.
  filter R    4 k T R at the corner's temperature, into vctrl through the filter.
  pump        .noise of the pump's output current at the lock vctrl with up and dn on,
              times the share of the cycle the pump conducts in lock.
  div, PFD    a budget figure, not run (DIV_PFD_SIGMA_S a reference edge).

All in units of excess time of the output edge, x (s): phase phi = 2 pi f0 x.

Ring, free-running. A charge q put on a node at phase tau of the cycle moves every later edge
by h(tau) q (h in s/C, measured; positive = later). A device's noise current i(t), whose
single-sided PSD at bias point tau is S(tau, f) = W(tau) + F(tau, f) (white + flicker),
moves the edges at the rate dx/dt = h i, so at offsets f well below f0

    S_x(f) = [ <h^2 W> + <h sqrt(F(f))>^2 ] / (2 pi f)^2        (s^2/Hz, single-sided)

<.> the mean over the cycle. The white part folds down from every harmonic (the effective
ISF h sqrt(W) in rms); the flicker part comes up only through the cycle mean of the
effective ISF h sqrt(F). A resistor between nodes a and b adds its 4 k T / R with
h = h_a - h_b. L(f) = (2 pi f0)^2 S_x(f) / 2.

Loop. With the loop's H/N = G / (1 + G) (model/loop.py response(), or the caller's own),
each source reaches the output as

    ring        S_x,ring |1 - H/N|^2
    regulator   (Kvco / f0)^2 S_v,ring / (2 pi f)^2 |1 - H/N|^2
    filter R    (Kvco / f0)^2 4 k T R |Z_C2 / (R + Z_C1 + Z_C2)|^2 |P_reg|^2 / (2 pi f)^2
                |1 - H/N|^2        (P_reg the regulator's pole)
    pump        (N / (Icp f0))^2 S_i,pump,eff |H/N|^2
    div, PFD    (2 sigma^2 / fref) |H/N|^2      (white timing noise on each reference edge)

and the jitter is sqrt of the integral of S_x from F_LO to F_HI (10 kHz to 100 MHz), the
reference excluded. The root sum of squares treats the sources as uncorrelated.
"""
import math
import re
from pathlib import Path

import numpy as np

from model import loop as loopm
from model import spice, measure

K_BOLTZ = 1.380649e-23
F_LO, F_HI = 1e4, 1e8                 # integration band of the row (Hz)
F_GRID = np.logspace(4, 8, 401)      # offset grid: 100 points a decade
KICK_Q = 0.1e-15                     # charge of a kick (C): ~5 % of a ring node's swing charge
KICK_Q2 = 0.2e-15                    # second size, for the linearity check
KICKS = 16                           # kicks a node (ISF samples over the cycle): 16 against
                                     # 20 moved rj_ps at slow by 0.15 % and cut the estimate's
                                     # CPU from 1055 to 856 s (scratch command benches on the
                                     # final netlists, doc/jitter.md)
KICKS2 = 4                           # kicks of the second size, at every other phase of the
                                     # first eight, on LIN_NODE: against 8, the check keeps
                                     # four pairs and the run 72 of 80 slots; dropping the four
                                     # extra first-size kicks from 8's ISF moves rj_ps at slow
                                     # by +0.13 % (2a87193's run at slow, doc/notes/model-cpu.md)
KICK_W = 2e-12                       # half base of a kick's triangle (s)
SLOT = 4                             # cycles a kick: kick in the first, edges read from 1.2
                                     # cycles after it (1.8 to 2.8 cycles: every edge kind
                                     # twice, so each window holds the period too)
SETTLE_CYC = 1.2                     # cycles after a kick before edges are read
STEPS = 200                          # time steps a cycle (jitter: 200, as the kit note says)
T_START = 6.0e-9                     # ring settled: ring en at 0.1 ns; the x4 ring's period
                                     # still moved 0.3 ps between 3 and 6 ns
                                     # (doc/notes/jitter-isf-drift.md)
REF_CYC = 4                          # unkicked cycles before the first kick (bias points)
POINTS = 48                          # bias points of the cycle for .noise
NOISE_FREQS = "dec 2 1e3 1e10"       # device .noise grid; white = the top point
ISF_NODES = ("p0", "d_p0", "p1", "d_p1")
LIN_NODE = "p1"
NDRIFT = 3                           # degree of the phase's slow drift in the edge fit
# Load classes of the eight outputs (and their drains behind Ro): p0, n0 drive the output
# buffer, p2, n2 the divider's buffer (the same buf cell, so the same input load); p1, n1,
# p3, n3 drive only the next stage. Within a class the stages are the same devices on the same
# load, so their ISFs and noise are the same cycle shifted in time and their cycle means equal.
CLASSES = (("p0", "d_p0", 4), ("p1", "d_p1", 4))
DUTY_DEFAULT_T_ON = 50e-12           # pump conduction in lock: the detector's up/dn overlap at
                                     # slow, 50 ps (doc/notes/pfd-timing.md, scratch deck)
DIV_PFD_SIGMA_S = 0.2e-12            # budget: white timing noise a reference edge of the
                                     # dividers and the detector (not run)


class JitterError(spice.SpiceError):
    """An estimate that can't be trusted (a failed run, a nonlinear ISF, a missing input)."""


# ----------------------------------------------------------------------------------------
# Arithmetic (tests/test_jitter.py)

def rms_jitter(f, s_x, f_lo=F_LO, f_hi=F_HI):
    """sqrt of the integral of S_x (s^2/Hz, single-sided) over F_LO..F_HI, in s.

    Trapezoids in log f on the part of the grid inside the band (the band's ends are
    interpolated in log-log); a grid that does not cover the band raises.
    """
    f = np.asarray(f, float)
    s = np.asarray(s_x, float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 2:
        raise JitterError("frequency and spectrum must be equal 1-D arrays")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise JitterError("frequencies must rise and be positive")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise JitterError("spectrum must be finite and not negative")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise JitterError("grid %.3g..%.3g Hz does not cover %.3g..%.3g Hz"
                          % (f[0], f[-1], f_lo, f_hi))
    lf = np.log(f)
    ls = np.log(np.maximum(s, 1e-300))
    x = np.linspace(math.log(f_lo), math.log(f_hi), 4001)
    y = np.exp(np.interp(x, lf, ls)) * np.exp(x)       # S(f) df = S f dln f
    y[np.interp(x, lf, s) <= 0] = 0.0
    return math.sqrt(float(np.trapezoid(y, x)))


def dbc(f0, s_x):
    """L(f) in dBc/Hz of an excess-time spectrum S_x: 10 log10((2 pi f0)^2 S_x / 2)."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(s_x, float) / 2)


def ring_sx(f, h, white, flick):
    """Free-running S_x(f) of cyclostationary sources on a cycle grid.

    H: ISF samples (s/C) on the cycle grid, one row a source (or a 1-D row);
    WHITE: its white PSD (A^2/Hz) at each grid point, same shape; FLICK: flicker PSD at the
    grid points and each offset F, shape (..., len(f)) (A^2/Hz). Returns S_x at F (s^2/Hz).
    """
    f = np.asarray(f, float)
    h = np.atleast_2d(np.asarray(h, float))
    w = np.atleast_2d(np.asarray(white, float))
    fl = np.asarray(flick, float)
    if fl.ndim == 2:
        fl = fl[None]
    if h.shape != w.shape or fl.shape[:2] != h.shape or fl.shape[2] != len(f):
        raise JitterError("ISF, white and flicker shapes differ")
    if np.any(w < 0) or np.any(fl < 0):
        raise JitterError("a negative noise PSD")
    white_part = np.sum(np.mean(h ** 2 * w, axis=1))
    flick_part = np.sum(np.mean(h[:, :, None] * np.sqrt(fl), axis=1) ** 2, axis=0)
    return (white_part + flick_part) / (2 * np.pi * f) ** 2


def loop_h(f, loop):
    """H/N at F from LOOP: its own 'response' (callable f -> H/N) if given, else model/loop.py."""
    if callable(loop.get("response")):
        return np.asarray(loop["response"](np.asarray(f, float)), complex)
    return loopm.response(f, loop["icp"], loop["r"], loop["c1"], loop["c2"], loop["kvco"],
                          loop["n"], loop.get("f_reg"), loop.get("fref"))


def shaped(f, loop, f0, temp_c, s_ring=None, s_vreg=None, s_pump=None, sigma_div=None):
    """Each source's S_x at the output (s^2/Hz) at F, as the module text writes them.

    S_RING: free-running ring S_x; S_VREG: vring noise (V^2/Hz); S_PUMP: the pump's
    effective output current noise (A^2/Hz, duty already applied); SIGMA_DIV: white timing
    noise a reference edge (s). Returns a dict of the arrays given (plus 'r', always).
    """
    f = np.asarray(f, float)
    hn = loop_h(f, loop)
    hp = np.abs(1 - hn) ** 2
    lp = np.abs(hn) ** 2
    w = 2 * np.pi * f
    kv = loop["kvco"]
    out = {}
    if s_ring is not None:
        out["ring"] = np.asarray(s_ring, float) * hp
    if s_vreg is not None:
        out["reg"] = (kv / f0) ** 2 * np.asarray(s_vreg, float) / w ** 2 * hp
    s = 1j * w
    zc1, zc2 = 1 / (s * loop["c1"]), 1 / (s * loop["c2"])
    div = np.abs(zc2 / (loop["r"] + zc1 + zc2)) ** 2
    preg = 1.0 if not loop.get("f_reg") else np.abs(1 / (1 + s / (2 * np.pi * loop["f_reg"]))) ** 2
    s_vr = 4 * K_BOLTZ * (temp_c + 273.15) * loop["r"]
    out["r"] = (kv / f0) ** 2 * s_vr * div * preg / w ** 2 * hp
    if s_pump is not None:
        out["pump"] = (loop["n"] / (loop["icp"] * f0)) ** 2 * np.asarray(s_pump, float) * lp
    if sigma_div is not None:
        out["div_pfd"] = 2 * sigma_div ** 2 / loop["fref"] * lp
    return out


def fit_steps(series, slots, settle, t_end, guard=0.0):
    """Edge shifts after each kick, from one transient.

    SERIES: lists of edge times, one list per edge kind (node and direction), each of one
    period's spacing. SLOTS: [(t_kick, t_next)] in order; the first slot's edges before its
    kick are the unkicked reference. Edges between t_kick + SETTLE and t_next (t_end for the
    last) are read; the unkicked edges end GUARD before the first kick. Least squares: e = o_series + n T + a2 n^2 + a3 n^3 + D_slot (a slow drift
    of the period; each window holds two edges of every kind, so it is told from the steps),
    D before the first kick = 0. Returns (D for each slot (s), T, rms residual, o of series 0).
    """
    rows, rhs = [], []
    ns = len(series)
    nk = len(slots)
    bounds = [(-np.inf, slots[0][0] - guard)] + [(tk + settle, tn) for tk, tn in slots]
    bounds[-1] = (slots[-1][0] + settle, t_end)
    t_base = None
    for si, e in enumerate(series):
        e = np.asarray(e, float)
        if len(e) < 3:
            raise JitterError("edge series %d has %d edges" % (si, len(e)))
        if t_base is None:
            t_base = e[0]
        keep = np.zeros(len(e), bool)
        for a, b in bounds:
            keep |= (e >= a) & (e < b)
        e = e[keep]                                   # edges at a kick itself are not read
        if len(e) < 3:
            raise JitterError("edge series %d has %d edges in the reading windows" % (si, len(e)))
        e_ref = e[e < bounds[0][1]]
        if len(e_ref) < 2:
            raise JitterError("edge series %d: fewer than two unkicked edges" % si)
        p = np.median(np.diff(e_ref))
        # cycle index edge to edge (gaps of a few cycles), so a slow drift of the period
        # does not add up; a step more than 0.25 cycle from a whole number is an error
        steps = np.diff(e) / p
        whole = np.round(steps)
        if np.any(whole < 1) or np.any(np.abs(steps - whole) > 0.25):
            raise JitterError("edge series %d skips or repeats a cycle" % si)
        idx = np.concatenate([[0], np.cumsum(whole)]).astype(int)
        for j, (a, b) in enumerate(bounds):
            sel = (e >= a) & (e < b)
            for n, t in zip(idx[sel], e[sel]):
                r = np.zeros(ns + 1 + NDRIFT + nk)
                r[si] = 1.0
                r[ns] = n
                for q in range(2, NDRIFT + 1):
                    r[ns + q - 1] = (n / 100.0) ** q
                if j > 0:
                    r[ns + NDRIFT + j] = 1.0
                rows.append(r)
                rhs.append(t - t_base)
    a = np.array(rows)
    y = np.array(rhs)
    for j in range(1, nk + 1):
        if not np.any(a[:, ns + NDRIFT + j]):
            raise JitterError("no edge read after kick %d" % (j - 1))
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ sol
    return sol[ns + NDRIFT + 1:], sol[ns], float(np.sqrt(np.mean(res ** 2))), sol[0] + t_base


# ----------------------------------------------------------------------------------------
# Decks

def _ring_text(c):
    """The ring subcircuit as the corner's netlist holds it."""
    from benches import vco
    text = vco._netlist_text(c)
    m = re.search(r"^\.subckt\s+ring\b.*?^\.ends[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise JitterError("subcircuit ring not found in the corner's netlist")
    return m.group(0)


def ring_isf_subckt(c, nodes):
    """The corner's ring, renamed ring_isf, with the inner NODES brought out as extra ports
    (the same devices; only the ports differ), so a kick can reach a drain behind Ro."""
    text = _ring_text(c)
    lines = text.splitlines()
    head = lines[0].split()
    inner = [n for n in nodes if n not in head[2:]]
    for n in inner:
        if not re.search(r"\s%s\s" % re.escape(n), text):
            raise JitterError("node %s not in the ring" % n)
    head[1] = "ring_isf"
    lines[0] = " ".join(head + inner)
    return "\n".join(lines) + "\n", inner


def _value(s, c):
    """A netlist value such as 6k, {6k*rfac} or {0.25f*cfac} at corner C."""
    s = s.strip().strip("{}").lower()
    m = re.fullmatch(r"([-+0-9.e]+)([a-z]*)(?:\*(rfac|cfac))?", s)
    if not m:
        raise JitterError("value %r not understood" % s)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}
    if m.group(2) not in mult:
        raise JitterError("unit %r not understood" % m.group(2))
    v = float(m.group(1)) * mult[m.group(2)]
    return v * (c[m.group(3)] if m.group(3) else 1.0)


def cell_devices(c, out, drain):
    """Transistors and resistors of the ring that put noise on output OUT or its drain DRAIN.

    Transistors with their drain on OUT or DRAIN (source and bulk on a rail, gate on a ring
    node or a rail); resistors between DRAIN and OUT. Band switches (drain on OUT, source on a
    capacitor plate) are left out: the switch's noise reaches OUT through its 0.25 to 1 fF
    capacitor, whose impedance near the first harmonics is far above the switch's.
    Returns (fets: [(name, model, d, g, s, b, nfin, l)], resistors: [(name, a, b, ohm)]).
    """
    rails = ("vss", "vring", "vdd", "enb")
    fets, res = [], []
    for ln in _ring_text(c).splitlines():
        ln = ln.split("$")[0].strip()
        if not ln or ln[0] in "*.":
            continue
        w = ln.split()
        if w[0][0] in "Nn" and len(w) >= 6:
            d, g, s, b, model = w[1:6]
            if d not in (out, drain) or s not in rails or b not in rails:
                continue
            kv = dict(x.split("=") for x in w[6:] if "=" in x)
            fets.append((w[0], model, d, g, s, b, int(kv.get("nfin", 1)), kv.get("l", "21n")))
        elif w[0][0] in "Rr" and {w[1], w[2]} == {out, drain}:
            res.append((w[0], w[1], w[2], _value(w[3], c)))
    if not fets:
        raise JitterError("no transistors on %s / %s" % (out, drain))
    return fets, res


def kick_pwl(times, q):
    """PWL text of triangular current pulses of charge Q centred at TIMES (half base KICK_W)."""
    ipk = q / KICK_W
    pts = ["0 0"]
    for t in times:
        pts += ["%.12g 0" % (t - KICK_W), "%.12g %.6g" % (t, ipk), "%.12g 0" % (t + KICK_W)]
    return "PWL(%s)" % " ".join(pts)


def kick_plan(period):
    """Kick schedule: [(node, q, t_kick, slot_end)], and the stop time.

    Each kick has SLOT cycles; it falls in the slot's first cycle at phase (i + 0.5)/K of
    the guessed period, so the K kicks of a node spread over the cycle. On LIN_NODE every
    other kick is followed by one of the second size and one more of the first, all three
    at the same planned phase."""
    plan = []
    t = T_START + REF_CYC * period
    for node in ISF_NODES:
        for i in range(KICKS):
            ph = (i + 0.5) / KICKS
            kinds = [KICK_Q]
            # second size on LIN_NODE: between two first-size kicks at the same planned phase,
            # so the mean of the two (a slot's phase slip before and after) is the first-size
            # ISF at the second kick's phase, without interpolating across the ISF
            if node == LIN_NODE and i % 2 == 0 and i // 2 < KICKS2:
                kinds += [KICK_Q2, KICK_Q]
            for q in kinds:
                plan.append((node, q, t + ph * period, t + SLOT * period))
                t += SLOT * period
    return plan, t + period


# the main inverters' gates of the two classes (each stage's coupled input, not a ring port):
# probed for the devices' gate levels at the bias points, never kicked. Their own noise (Ra, Rb
# and the servo level vbias) is not in the estimate: Ra || Rb (15 k) puts a current noise 4kT/15k
# on a 50 fF node, 11 % of Ro's 4kT/1.6k in power, and a charge there moves the gate by q / 50 fF
# against q / ~8 fF on the output, about a fifth of the output's ISF at a similar slope, so
# about 0.5 % of Ro's share (arithmetic, not a run); vbias is common to every gate and moves each rise and fall in
# opposite directions (duty, not the period) to first order
GATE_NODES = ("g_p0", "g_p1")
PROBES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3", "d_p0", "d_p1") + GATE_NODES + ("vring",)
EDGE_NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")


def isf_deck(c, band, vctrl, period):
    """The regulator-and-ring deck of benches/vco.py with the ring's drains brought out and
    the kick sources added; the ring's supply current through a 0 V source (Vsr)."""
    from benches import vco
    sub, inner = ring_isf_subckt(c, ISF_NODES + GATE_NODES)
    plan, tstop = kick_plan(period)
    step = period / STEPS
    text = vco.deck(c, vctrl, band, tstop, probes=PROBES, step=step,
                    title="regulator and ring, charge kicks for the ISF")
    old = "Xring vdd vring 0 ring_en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 ring"
    if old not in text:
        raise JitterError("ring instance not found in the regulator-and-ring deck")
    text = text.replace(old, "Vsr vring vring_r 0\nXring vdd vring_r 0 ring_en band2 band1 "
                        "band0 p0 n0 p1 n1 p2 n2 p3 n3 %s ring_isf" % " ".join(inner))
    kicks = []
    for j, (node, q) in enumerate(sorted({(p[0], p[1]) for p in plan})):
        times = [p[2] for p in plan if p[0] == node and p[1] == q]
        kicks.append("Ik%d 0 %s %s" % (j, node, kick_pwl(times, q)))
    mark = "* wire load of the deck's local nets"
    text = text.replace(mark, sub + "* charge kicks (ISF)\n" + "\n".join(kicks) + "\n" + mark)
    wr = "wrdata wave.dat " + " ".join("v(%s)" % n for n in PROBES)
    if wr not in text:
        raise JitterError("probe line not found in the regulator-and-ring deck")
    text = text.replace(wr, wr + " i(vsr)")
    return text, plan, tstop


def isf_run(c, folder, band, vctrl, f_guess=4.0e9):
    """One transient with every kick; returns a dict:

    period (s), phase grid (POINTS), isf {node: h on the grid (s/C)}, samples {node: (phase,
    h)}, lin_ratio (second-size over first-size h, least squares, on LIN_NODE), bias {node:
    waveform on the grid (V)}, vring, i_ring (mean, A), fit residual (s).
    """
    folder = Path(folder)
    period = 1.0 / f_guess
    text, plan, tstop = isf_deck(c, band, vctrl, period)
    name = "isf_b%d" % band
    sub = folder / name
    spice.run(text, sub, name)
    return isf_read(sub, name, plan, tstop, period)


def isf_read(sub, name, plan, tstop, period):
    """The figures of isf_run from its waveforms (SUB/wave.dat)."""
    cols = spice.read_wrdata(sub / "wave.dat", len(PROBES) + 1)
    t = cols[0]
    if t[-1] < tstop * (1 - 1e-6) - period / STEPS:
        raise JitterError("%s: run stopped at %g s of %g s" % (name, t[-1], tstop))
    wav = dict(zip(PROBES + ("i_ring",), cols[1:]))
    ref = (t >= T_START) & (t < plan[0][2] - 2 * KICK_W)
    vr = float(np.mean(wav["vring"][ref]))
    series = []
    for n in EDGE_NODES:
        for rising in (True, False):
            e = measure.edges(t, wav[n], vr / 2, rising)
            series.append(e[e >= T_START])
    p0r = series[0]
    if len(p0r) < REF_CYC:
        raise JitterError("%s: ring not running (%d edges of p0)" % (name, len(p0r)))
    per = float(np.median(np.diff(p0r)))
    if abs(per / period - 1) * SLOT > 0.02:
        # the linearity kicks are bracketed at one planned phase: a slip over 0.02 cycle a
        # slot (0.5 % off N fref) puts the bracket across the ISF's features
        raise JitterError("%s: ring period %.4g s, %.2f %% off the plan's %.4g s: not the lock "
                          "point" % (name, per, 100 * (per / period - 1), period))
    slots = [(p[2] + KICK_W, p[3]) for p in plan]
    d, per_fit, resid, _ = fit_steps(series, slots, SETTLE_CYC * per, tstop, 2 * KICK_W)
    shifts = np.diff(np.concatenate([[0.0], d]))
    # phase of each kick from the last p0 rising edge before it
    samples = {}
    for (node, q, tk, _), dx in zip(plan, shifts):
        e = p0r[p0r < tk]
        ph = ((tk - e[-1]) / per_fit) % 1.0
        samples.setdefault((node, q), []).append((ph, dx / q))
    grid = np.arange(POINTS) / POINTS
    isf = {}
    for node in ISF_NODES:
        s = np.array(sorted(samples[(node, KICK_Q)]))
        isf[node] = np.interp(grid, s[:, 0], s[:, 1], period=1.0)
    pairs = []
    for m, (node, q, _, _) in enumerate(plan):
        if q == KICK_Q2:
            if not (0 < m < len(plan) - 1 and plan[m - 1][:2] == (node, KICK_Q)
                    and plan[m + 1][:2] == (node, KICK_Q)):
                raise JitterError("second-size kick %d not between two first-size kicks" % m)
            h1 = (shifts[m - 1] + shifts[m + 1]) / 2 / KICK_Q
            pairs.append((h1, shifts[m] / q))
    pairs = np.array(pairs)
    lin = float(np.sum(pairs[:, 0] * pairs[:, 1]) / np.sum(pairs[:, 0] ** 2))
    # bias points: POINTS times over one unkicked cycle, phase 0 at a p0 rising edge
    e = p0r[(p0r >= T_START) & (p0r < plan[0][2] - per_fit)]
    if len(e) < 1:
        raise JitterError("%s: no unkicked p0 edge to start the bias cycle" % name)
    tb = e[-1] - per_fit + grid * per_fit
    if tb[0] < T_START:
        tb = e[-1] + grid * per_fit
    bias = {n: np.interp(tb, t, wav[n]) for n in PROBES}
    return dict(period=per_fit, grid=grid, isf=isf,
                samples={"%s_%g" % k: np.array(sorted(v)) for k, v in samples.items()},
                lin_ratio=lin, bias=bias, vring=vr,
                i_ring=float(np.mean(wav["i_ring"][ref])), resid=resid)


def read_blocks(path):
    """Frequency and value columns of an appended wrdata file (one block a noise run, the
    frequency restarting at each block). A missing, empty or garbled file raises."""
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise JitterError("noise file missing or empty: %s" % p)
    try:
        a = np.loadtxt(p, ndmin=2)
    except ValueError as e:
        raise JitterError("%s: not numbers (%s)" % (p, e))
    if a.shape[1] != 2 or not np.all(np.isfinite(a)):
        raise JitterError("%s: not two finite columns" % p)
    return a[:, 0], a[:, 1]


def _nf(spec):
    """Number of points of an ngspice 'dec N f1 f2' sweep."""
    _, n, f1, f2 = spec.split()
    return int(round(float(n) * math.log10(float(f2) / float(f1)))) + 1


def _level(node, bias, c, k):
    """Voltage of NODE at bias point K: a probed ring node, or a rail."""
    if node in bias:
        return float(bias[node][k])
    return {"vss": 0.0, "vdd": c["vdd"], "enb": 0.0}[node] if node != "vring" else None


def device_noise(c, folder, bias, classes=CLASSES):
    """Drain-current noise of each ring device of CLASSES at each bias point (.noise).

    One fixture a device: each terminal on its own DC source at the device's voltages at the
    bias point (from the kicked run's unkicked cycle), the drain through a 0 V source whose
    current a CCCS puts into a noiseless 1 Ohm: v(o) is the drain-current noise. The sources
    are altered point by point and .noise is run once a device a point.
    Returns {device: (freqs, S (A^2/Hz), shape (POINTS, nf))} and the device list.
    """
    fets = []
    for out, drain, _ in classes:
        f, _ = cell_devices(c, out, drain)
        fets += f
    lines = ["* Mulvane ring device noise at the cycle's bias points, corner %s" % c["corner"],
             spice.preamble(c).rstrip(), "Vac ac 0 0 AC 1"]
    for j, (name, model, d, g, s, b, nfin, l) in enumerate(fets):
        lines += ["Vg%d g%d ac 0" % (j, j), "Vd%d dd%d 0 0" % (j, j), "Vm%d d%d dd%d 0" % (j, j, j),
                  "Vs%d s%d 0 0" % (j, j), "Vb%d b%d 0 0" % (j, j),
                  "N%d d%d g%d s%d b%d %s nfin=%d l=%s" % (j, j, j, j, j, model, nfin, l),
                  "F%d o%d 0 Vm%d 1" % (j, j, j), "Ro%d o%d 0 1 noisy=0" % (j, j)]
    ctl = [".control", "set appendwrite"]
    vr = bias["vring"]
    for k in range(POINTS):
        for j, (name, model, d, g, s, b, nfin, l) in enumerate(fets):
            for term, node in (("g", g), ("d", d), ("s", s), ("b", b)):
                v = _level(node, bias, c, k)
                v = float(vr[k]) if v is None else v
                ctl.append("alter @v%s%d[dc] = %.6g" % (term, j, v))
        for j in range(len(fets)):
            ctl += ["noise v(o%d) vac %s" % (j, NOISE_FREQS), "setplot noise1",
                    "wrdata noise.dat onoise_spectrum", "destroy all"]
    ctl += ["echo mulvane_run_complete", ".endc", ".end"]
    sub = Path(folder) / "ring_noise"
    if (sub / "noise.dat").exists():
        (sub / "noise.dat").unlink()
    spice.run("\n".join(lines + ctl) + "\n", sub, "ring_noise")
    fr, sv = read_blocks(sub / "noise.dat")
    nf = _nf(NOISE_FREQS)
    if len(fr) != POINTS * len(fets) * nf:
        raise JitterError("ring noise: %d rows, expected %d" % (len(fr), POINTS * len(fets) * nf))
    s2 = (sv ** 2).reshape(POINTS, len(fets), nf)
    freqs = fr[:nf]
    return {fe[0]: s2[:, j, :] for j, fe in enumerate(fets)}, freqs, fets


def split_noise(freqs, s):
    """White and flicker parts of device PSDs S (..., nf) on FREQS: white = the top point;
    flicker at F_GRID interpolated in log-log from the excess over it (zero where none)."""
    s = np.asarray(s, float)
    white = s[..., -1]
    ex = np.maximum(s - white[..., None], 0.0)
    lf = np.log(freqs)
    lg = np.log(F_GRID)
    out = np.zeros(s.shape[:-1] + (len(F_GRID),))
    it = np.ndindex(*s.shape[:-1])
    for idx in it:
        e = ex[idx]
        pos = e > 0
        if np.count_nonzero(pos) >= 2:
            a, b = lf[pos], np.log(e[pos])
            y = np.interp(lg, a, b)
            hi = lg > a[-1]
            y[hi] = b[-1] - (lg[hi] - a[-1])        # past the last excess: 1/f from it
            out[idx] = np.exp(y)
    return white, out


def reg_noise(c, folder, vctrl, v0, i0, g):
    """vring noise PSD (V^2/Hz) at F_GRID: .noise of the regulator (not KLU) on the ring's
    average load (a noiseless I0 + G (v - V0)), vctrl from a noiseless 100 Ohm (the filter's
    R is its own source here). Returns (S_v at F_GRID, nV/rtHz at 10 MHz)."""
    from benches import drive
    deck = """* Mulvane regulator output noise for the jitter estimate, corner %s
%s%s
Vdd vdd 0 {vdd}
%s
Xbias vdd 0 en ib_cp ib_reg bias
Nd_cp ib_cp ib_cp 0 0 nmos_lvt nfin=4 l=84n
Vc vcs 0 %.6g AC 1
Rc vcs vctrl {100*rfac} noisy=0
Xreg vdd 0 en ib_reg vctrl vring reg
* the running ring's average load: I0 + g (v - V0), noiseless
Vref0 vref0 0 %.6g
Iload vring 0 %.6g
Gload vring 0 vring vref0 %.6g
.control
noise v(vring) Vc dec 20 1e3 1e9
setplot noise1
wrdata noise.dat onoise_spectrum
echo mulvane_run_complete
.endc
.end
""" % (c["corner"], spice.preamble(c), drive.kit_cells(), drive.ctrl("en", 1), vctrl, v0, i0, g)
    sub = Path(folder) / "reg_noise"
    spice.run(deck, sub, "reg_noise")
    fn, sn = spice.read_wrdata(sub / "noise.dat", 1)
    s = np.exp(np.interp(np.log(F_GRID), np.log(fn), np.log(sn ** 2)))
    n10 = math.sqrt(float(np.exp(np.interp(math.log(10e6), np.log(fn), np.log(sn ** 2)))))
    return s, n10 * 1e9


def pump_noise(c, folder, vctrl):
    """The pump's output current noise with up and dn both on, at VCTRL (.noise, not KLU):
    the bias block feeding it, controls through kit inverters, vctrl on an ideal source
    through a 0 V sense whose current a CCCS puts into a noiseless 1 Ohm.
    Returns (S_i at F_GRID (A^2/Hz), up - dn DC current (A))."""
    from benches import drive
    deck = """* Mulvane pump output noise in lock (up and dn on) for the jitter estimate, corner %s
%s%s
Vdd vdd 0 {vdd}
%s%s%s%s%s
Xbias vdd 0 en ib_cp ib_reg bias
Nd_reg ib_reg ib_reg 0 0 nmos_lvt nfin=2 l=42n
Xcp vdd 0 up upb dn dnb en ib_cp vctrl cp
Vm vctrl vc 0
Vc vc 0 %.6g AC 1
Fo o 0 Vm 1
Ro o 0 1 noisy=0
.control
op
let i_net = i(vm)
print i_net
noise v(o) Vc dec 20 1e3 1e10
setplot noise1
wrdata noise.dat onoise_spectrum
echo mulvane_run_complete
.endc
.end
""" % (c["corner"], spice.preamble(c), drive.kit_cells(), drive.ctrl("en", 1),
       drive.ctrl("up", 1), drive.ctrl("upb", 0), drive.ctrl("dn", 1), drive.ctrl("dnb", 0),
       vctrl)
    sub = Path(folder) / "pump_noise"
    m = spice.run(deck, sub, "pump_noise", ("i_net",))
    fn, sn = spice.read_wrdata(sub / "noise.dat", 1)
    return fn, sn ** 2, m["i_net"]


def pump_effective(fn, s, duty):
    """The pump's noise as the loop sees it: the floor of the on-state spectrum (its smallest
    value) is white and folds down from every harmonic of fref, so it counts DUTY times; the
    excess over it is slow (correlated over many cycles) and counts DUTY^2. At F_GRID."""
    s = np.asarray(s, float)
    floor = float(np.min(s))
    ex = np.interp(np.log(F_GRID), np.log(fn), np.maximum(s - floor, 0.0))
    return duty * floor + duty ** 2 * ex, floor


LIN_TOL = 0.05                       # second-size kicks must give the same h within 5 %


def ring_free(c, isf, dev, freqs):
    """Free-running ring S_x at F_GRID (s^2/Hz), and each part's share of the white term."""
    h_all, w_all, fl_all, names = [], [], [], []
    tk = c["temp"] + 273.15
    for out, drain, count in CLASSES:
        fets, res = cell_devices(c, out, drain)
        for fe in fets:
            w, fl = split_noise(freqs, dev[fe[0]])
            h = isf["isf"][out if fe[2] == out else drain]
            for _ in range(count):
                h_all.append(h), w_all.append(w), fl_all.append(fl)
            names.append((fe[0], count, h, w))
        for name, a, b, ohm in res:
            h = isf["isf"][a] - isf["isf"][b]
            w = np.full(POINTS, 4 * K_BOLTZ * tk / ohm)
            for _ in range(count):
                h_all.append(h), w_all.append(w), fl_all.append(np.zeros((POINTS, len(F_GRID))))
            names.append((name, count, h, w))
    sx = ring_sx(F_GRID, np.array(h_all), np.array(w_all), np.array(fl_all))
    tot = sum(cnt * np.mean(h ** 2 * w) for _, cnt, h, w in names)
    share = {n: cnt * float(np.mean(h ** 2 * w)) / tot for n, cnt, h, w in names}
    return sx, share


def estimate(c, folder, band, vctrl, loop):
    """Random jitter of the locked output, 10 kHz to 100 MHz, by source: an estimate.

    C: spice.corner() (run it at slow); FOLDER: a run folder; BAND, VCTRL: the lock point
    (the band the logic's search picks at the corner's vmid, and the vctrl giving N x fref);
    LOOP: dict(icp (A), r (ohm), c1, c2 (F), kvco (Hz/V, at the lock point), n, f_reg (Hz or
    None), fref (Hz)), optionally t_on (s: the pump's conduction a cycle in lock; default the
    detector's up/dn overlap at slow, 50 ps) and response (callable f -> complex H/N, the
    loop's own measured transfer, used in place of model/loop.py's).
    Returns figures (ps, dBc/Hz) and arrays for a plot (see the keys).
    """
    for k in ("icp", "r", "c1", "c2", "kvco", "n", "fref"):
        if k not in loop:
            raise JitterError("loop parameter %s missing" % k)
    cpu0 = spice.cpu_seconds()
    folder = Path(folder)
    f0 = loop["n"] * loop["fref"]
    isf = isf_run(c, folder, band, vctrl, f0)
    if abs(isf["lin_ratio"] - 1) > LIN_TOL:
        raise JitterError("ISF not linear: kicks of %.2g and %.2g C differ by %.1f %%"
                          % (KICK_Q, KICK_Q2, 100 * (isf["lin_ratio"] - 1)))
    dev, freqs, _ = device_noise(c, folder, isf["bias"])
    s_ring, share = ring_free(c, isf, dev, freqs)
    fr = 1 / isf["period"]
    g = isf["i_ring"] / isf["vring"] * (1 + isf["vring"] * loop["kvco"] / fr)
    s_vreg, reg_nv10 = reg_noise(c, folder, vctrl, isf["vring"], isf["i_ring"], g)
    fp, sp, i_net = pump_noise(c, folder, vctrl)
    duty = loop.get("t_on", DUTY_DEFAULT_T_ON) * loop["fref"]
    s_pump, pump_floor = pump_effective(fp, sp, duty)
    sx = shaped(F_GRID, loop, f0, c["temp"], s_ring, s_vreg, s_pump, DIV_PFD_SIGMA_S)
    ps = {k: rms_jitter(F_GRID, v) * 1e12 for k, v in sx.items()}
    rj = math.sqrt(sum(v ** 2 for v in ps.values()))
    l_ring = dbc(f0, s_ring)
    out = dict(
        rj_ps=rj, ring_ps=ps["ring"], reg_ps=ps["reg"], r_ps=ps["r"], pump_ps=ps["pump"],
        div_pfd_ps=ps["div_pfd"],
        ring_l1mhz_dbc=float(np.interp(6.0, np.log10(F_GRID), l_ring)),
        ring_free_hz=fr, isf_lin_ratio=isf["lin_ratio"], isf_fit_resid_s=isf["resid"],
        ring_i_a=isf["i_ring"], vring_v=isf["vring"], reg_nv_rthz_10mhz=reg_nv10,
        pump_floor_a2hz=pump_floor, pump_duty=duty, pump_net_a=i_net,
        ro_share=sum(v for k, v in share.items() if k.lower().startswith("ro")),
        share=share, cpu_s=spice.cpu_seconds() - cpu0,
        # arrays for a plot: offsets, each source's shaped S_x (s^2/Hz), L(f) of each
        # (dBc/Hz, at f0), the free-running ring's L(f), ISF samples and grid
        f=F_GRID, sx=sx, l_dbc={k: dbc(f0, v) for k, v in sx.items()}, l_ring_free=l_ring,
        isf_grid=isf["grid"], isf=isf["isf"], isf_samples=isf["samples"])
    save(out, folder / "estimate.json", "estimate at corner %s, band %d, vctrl %.4f V, "
         "Kvco %.3g GHz/V, Icp %.3g uA, R %.4g kOhm" % (c["corner"], band, vctrl,
         loop["kvco"] / 1e9, loop["icp"] * 1e6, loop["r"] / 1e3))
    return out


def save(result, path, run):
    """Write ESTIMATE's figures and plot arrays to PATH (JSON), naming the RUN they came from
    (benches/plot_noise.py reads it)."""
    import json
    out = {"run": run}
    for k, v in result.items():
        if isinstance(v, dict):
            out[k] = {str(a): (np.asarray(b).tolist() if isinstance(b, np.ndarray) else b)
                      for a, b in v.items()}
        elif isinstance(v, np.ndarray):
            out[k] = v.tolist()
        else:
            out[k] = v
    Path(path).write_text(json.dumps(out))
