"""Buffer bench: output swing, duty cycle and I/Q phase of the level-restoring buffers driven by
the ring.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/buffer.py). Decks of
benches/vco.py (bias, regulator, ring, output and Q buffers into 20 fF each side, the dummy on
p0/n0 likewise, divider buffer into the div2 clock stand-in), one after another in $SIGNOFF_DIR.

- Swing: outp of the output buffer at (vctrl, band) = (0.30 V, 0), (0.40 V, 3), (0.50 V, 7),
  the smallest ring swing and the highest frequency. Per cycle, max - min of outp; the least.
- Duty: outp's high time over its period at vdd/2, mean over the counted cycles.
- I/Q phase: at the same three points, outq's rising crossing of vdd/2 behind outp's, over
  each cycle's period, in degrees; the mean over Q_CYCLES cycles (Q_CYCLES_FF with fast
  devices) from Q_SETTLE after the ring's en, once the buffers' self-bias has settled from the
  held start. Each point's run is sized for a ring at F_Q_SHARE of the one its recovery deck
  (below, run first) ran at the same point.
- The running-ring decks run trap at reltol 1e-3 (OPT_RUN) with typical devices, else 1e-4;
  the phase run at 0.50 V band 7 at 1e-4 throughout. With slow devices the 0.30 V decks run at
  an 8 ps largest step (STEP_LOW_SS), else 5 ps.
- Input capacitance (cin_deck): one buffer's inputs on complementary 4 GHz sines 0..0.40 V; the
  charge drawn over each rise over the rise; a 1 fF capacitor on the same drive reads it back.
  It sets the ring's Cf on the outputs that carry two buffers (analog/ring.sp).
- Mismatch (typical corner only): SEEDS fixed seeds; each draws delvtrand for every transistor
  of the ring, the regulator, the bias and the four buffers from a normal distribution of 15 mV
  sigma (the specification's threshold offset; the kit has no mismatch models), applied with
  ngspice `alter`, at vctrl = 0.40 V, band 3. Each seed's operating point starts from the
  nominal deck's (.nodeset).

- Standby (.op through a short transient of a static deck): each of the four buffers on a
  supply of its own, its en (buf_en) low, in two states of the ring: held (bias and regulator
  on, ring en low: p0 low, n0 high, vctrl 0.40 V) and with its supply off (bias and regulator
  off: vring ~0 V). Per buffer: the supply current, and how far its first output sits from vss and its
  second from vdd.
- Recovery (design review R16): buf_en rises with the ring running, or together with ring en
  as the logic releases them (ring_en and buf_en on the same edge, 16 ns before the dividers
  run). From buf_en's pin through vdd/2 to the start of the first of three outp cycles that
  each reach full swing (>= 90 % of vdd, the swing row) with a duty within 2 % (relative) of
  the steady duty, taken over the last RECOVER_TAIL of the run. Worst over the cases.

Prints, each as `name = number`:
  swing_pct         least outp swing, % of vdd (worst of the three points)
  duty_nom_pct      outp duty cycle, nominal, at 0.40 V band 3
  quad_b0_deg, quad_b3_deg, quad_b7_deg   I/Q phase at the three points
  quad_err_deg      worst |phase - 90| of the three points
  cin_p_ff, cin_n_ff, cin_cal_ff   buffer input capacitance (inp, inn) and the 1 fF read back
  standby_na        supply current of one buffer with en = 0, worst buffer and ring state
  standby_out_mv    worst distance of outp from vss or outn from vdd with en = 0
  recover_ns        buf_en's pin to full swing at the steady duty, worst case
  duty_min_pct, duty_max_pct   over the fixed-seed mismatch run (typical corner only)
  quad_mc_min_deg, quad_mc_max_deg, quad_mc_err_deg   I/Q phase over the same seeds, and the
                    worst |phase - 90| (typical corner only; each seed in mc.txt)
  mc_seeds          seeds run
  cpu_s             CPU time of the bench (last); each deck's in cpu.txt
"""
import os
import sys

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import spice, measure
from benches import drive, vco

POINTS = ((0.30, 0), (0.40, 3), (0.50, 7))
MC_POINT = (0.40, 3)
SEEDS = 20
SIGMA = 0.015
# the Q buffer and the dummy are drawn last, so each seed keeps its draws for the other blocks
MC_BLOCKS = (("xring", "ring"), ("xreg", "reg"), ("xbias", "bias"), ("xbout", "buf"),
             ("xbdiv", "buf"), ("xbq", "buf"), ("xbdum", "buf"))


_CPU_LOG = []


def run_deck(deck_text, sub, name):
    """spice.run, with the deck's CPU (this process's children, s) kept for cpu.txt."""
    t0 = spice.cpu_seconds()
    try:
        spice.run(deck_text, sub, name)
    finally:
        _CPU_LOG.append((name, spice.cpu_seconds() - t0))


# The running-ring decks (the points, the seeds, the recoveries) at reltol 1e-3 with typical
# devices: the step stays at the deck's 5 ps nearly throughout, and the tighter tolerance only
# adds Newton iterations. At tt (scratch copies of the whole run on 10ffef7, back to back): the
# 0.40 V band 3 point 25.4 s of CPU against 32.8 and 38.8 s, I to Q 90.0275 against 90.0205
# degrees, duty 50.2590 against 50.2586 %; seed 15 37.8 s against 54.5 s, 96.3921 against
# 96.3936 degrees. At slow it saves nothing (33.3 against 32.0 s, the same point) and moves I
# to Q by 0.079 degrees (90.1663 against 90.0873); with fast devices (-40 C) 1e-3 stops trap
# ("timestep too small" on the en driver's static node, note "ring benches: Timestep too small
# at fast"; the same point at 6.6 ns). slow and fast keep the vco deck's 1e-4, and so does a deck that stops
# at 1e-3. The phase run at 0.50 V band 7 keeps 1e-4 at tt too: its 5.4 GHz ring has 37 steps
# a cycle, and 1e-3 moved its phase by 0.035 degrees (90.0447 against 90.0797); the 0.30 V
# point moved 0.002, the recoveries 0.001 to 0.003 ns.
LOOSE_POINTS = ((0.30, 0), (0.40, 3))
OPT_RUN = ".option method=trap reltol=1e-3"


# With slow devices the 0.30 V band 0 decks (the ring at 2.15 GHz) run at an 8 ps largest step,
# 58 steps a cycle (the vco deck's 5 ps elsewhere). Scratch copies of this bench's decks at slow:
# 24.2 / 19.8 / 22.4 s of CPU against 37.8 / 24.5 / 37.4 s (the point, the recoveries with and
# after ring en), I to Q 90.0944 against 90.1057 degrees, recoveries 2.852 and 3.635 ns against
# 2.850 and 3.629. At fast 8 ps stops ("timestep too small"); at tt it is not needed.
STEP_LOW_SS = 8e-12
LOW_POINT = (0.30, 0)


def ring_step(c, vctrl, band):
    """The largest step of a running-ring deck at VCTRL, BAND."""
    return STEP_LOW_SS if c.get("process") == "ss" and (vctrl, band) == LOW_POINT else vco.STEP


def run_ring(c, text, sub, name, loose=True, step=vco.STEP):
    """run_deck of a vco deck with the ring running (its transient at a largest step STEP): at
    OPT_RUN with typical devices (LOOSE False: at the vco deck's options); a deck that stops
    with "timestep too small" at OPT_RUN or at a STEP over the vco deck's runs again at the vco
    deck's options and step (as NAME_tight). Returns the folder that holds the run."""
    if text.count(vco.OPTIONS) != 1:
        raise vco.BenchError("%s: the vco deck's .option line changed" % name)
    tight = text
    if step != vco.STEP:
        lines = [ln for ln in text.splitlines() if ln.startswith("tran ")]
        if len(lines) != 1 or not lines[0].startswith("tran %g " % step):
            raise vco.BenchError("%s: the vco deck's transient line is not as expected" % name)
        f = lines[0].split()
        tight = text.replace(lines[0], "tran %g %s 0 %g" % (vco.STEP, f[2], vco.STEP), 1)
    first = text
    if c.get("process") == "tt" and loose:
        first = text.replace(vco.OPTIONS, OPT_RUN)
    if first == tight:
        run_deck(first, sub, name)
        return sub
    try:
        run_deck(first, sub, name)
        return sub
    except spice.SpiceError:
        log = sub / (name + ".log")
        if not log.is_file() or "timestep too small" not in log.read_text(
                errors="replace").lower():
            raise
    print("# %s: stopped (timestep too small); again at the vco deck's options and step"
          % name, flush=True)
    sub = sub.parent / (sub.name + "_tight")
    run_deck(tight, sub, name)
    return sub


def with_nodeset(text, state):
    """A deck with .nodeset on every node of STATE (an operating point of the same deck
    without mismatch): its own operating point, found from there."""
    if not state:
        return text
    ns = ".nodeset " + " ".join("v(%s)=%.9g" % (n, v) for n, v in sorted(state.items())
                                if n != "vdd" and not n.endswith("_src"))
    if text.count("\n.control\n") != 1:
        raise vco.BenchError("the vco deck's control block is not as expected")
    return text.replace("\n.control\n", "\n%s\n.control\n" % ns, 1)


def with_op_written(text):
    """A deck that writes its operating point (op.raw, every node) before its transient."""
    if text.count("\ntran ") != 1:
        raise vco.BenchError("the vco deck's transient line is not as expected")
    return text.replace("\ntran ", "\nop\nset filetype=ascii\nwrite op.raw\ntran ", 1)


def write_cpu(folder):
    """Each deck's CPU, s, one a line, in the bench's folder (cpu.txt)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu.txt").write_text("".join("%-26s %8.1f\n" % r for r in _CPU_LOG))


def quadrature_deg(t, i, q, level, t_from):
    """Phase of Q behind I in degrees: per cycle of I (rising crossings of LEVEL after
    T_FROM), the delay from I's rising crossing to Q's next rising crossing over that cycle's
    period, times 360; the mean over the cycles. Raises MeasureError with fewer than five
    cycles, or when a cycle of I holds no rising edge of Q or more than one."""
    ri = measure.edges(t, i, level, True)
    rq = measure.edges(t, q, level, True)
    ri = ri[ri >= t_from]
    if len(ri) < 6:
        raise measure.MeasureError("%d rising edges of I after settling: too few" % len(ri))
    ph = []
    for a, b in zip(ri[:-1], ri[1:]):
        e = rq[(rq > a) & (rq <= b)]
        if len(e) != 1:
            raise measure.MeasureError("%d rising edges of Q in one cycle of I" % len(e))
        ph.append((e[0] - a) / (b - a) * 360.0)
    return float(np.mean(ph))


# The I/Q phase is taken once the buffers' self-bias has settled: the ring starts from its held
# state (p0, p2 low; n0, n2 high), which leaves each buffer's AC-coupled inputs offset by about
# half the ring's swing, recovering through Rf (Rf (Cc + Cin) ~1.3 ns at tt, ~1.9 ns at slow).
# Within the swing and duty window (1.5 to ~7 ns after the ring's en) the offsets skew outp and
# outq by up to 1.5 degrees at slow; from 6 ns on the phase holds within 0.05 degrees
# (doc/notes/quad-bias-settle.md).
Q_SETTLE = 6e-9        # after T_RUN, before the first I/Q cycle
Q_CYCLES = 12          # I/Q cycles
Q_CYCLES_FF = 6        # with fast devices, where the bias has settled by Q_SETTLE: on the whole
                       # run of 10ffef7 the phase over 6 cycles reads the phase over 12 within
                       # 0.002 degrees at the three points (at tt within 0.034, at slow 0.08)
F_Q_SHARE = 0.9        # the phase's cycles are sized for a ring this share of the recovery
                       # deck's at the same point (the same ring and buffers, buffers enabled
                       # with the ring): its last cycles run within 1 % of the point's


def q_cycles(c):
    return Q_CYCLES_FF if c.get("process") == "ff" else Q_CYCLES


def run_point(c, folder, vctrl, band, alters="", name=None, f_q=None, duty=True, state=None,
              write_op=False, loose=True):
    """(swing V, duty %, f Hz, phase of outq behind outp in degrees, run folder) of outp at
    one point. Swing and duty over the cycles from SETTLE to the run's old end (CYCLES + 2.5
    cycles of the guess), the phase over q_cycles() cycles from Q_SETTLE; the run lasts for
    both. F_Q: a frequency under the point's (the mismatch seeds: 0.8 of the nominal deck's;
    the nominal points: F_Q_SHARE of the recovery deck's), which sizes the phase's cycles in
    place of the guess; a run that then holds too few cycles runs again sized by the guess.
    DUTY False (a point whose duty no figure reads): the swing over the cycles up to the
    phase's end where that comes first (0.30 V: 19.6 ns in place of 24.1; the least swing
    comes in the first cycles, the same figure on the whole run of a1256b6,
    doc/notes/ring-cpu.md). STATE: an operating point of the same deck without mismatch
    (.nodeset); WRITE_OP: the deck writes its operating point to op.raw; LOOSE: run_ring's."""
    name = name or "buf_v%03d_b%d" % (round(vctrl * 1000), band)
    guess = max(0.8e9, 1.0e9 + 15e9 * (vctrl - 0.30))
    n_q = q_cycles(c)
    half = c["vdd"] / 2
    for f_size in ((f_q, guess) if f_q else (guess,)):
        t_q_end = vco.T_RUN + Q_SETTLE + (n_q + 1.5) / f_size
        t_duty = vco.T_RUN + vco.SETTLE + (vco.CYCLES + 2.5) / guess
        if not duty:
            t_duty = min(t_duty, t_q_end)
        tstop = max(t_duty, t_q_end)
        step = ring_step(c, vctrl, band)
        text = vco.deck(c, vctrl, band, tstop, alters, probes=("outp", "outn", "outq"),
                        step=step)
        if write_op:
            text = with_op_written(text)
        sub = run_ring(c, with_nodeset(text, state), folder / name, name, loose, step)
        t, outp, outn, outq = spice.read_wrdata(sub / "wave.dat", 3)
        if t[-1] < tstop * (1 - 1e-6) - vco.STEP:
            raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
        t_q = vco.T_RUN + Q_SETTLE
        ri = measure.edges(t, outp, half, True)
        ri = ri[ri >= t_q]
        if len(ri) >= n_q + 1:
            break
        if f_size != guess:
            print("# %s: %d rising edges of outp after %g s; again sized by the guess"
                  % (name, len(ri), t_q), flush=True)
            name = name + "_long"
    w = t <= t_duty
    r = measure.edges(t[w], outp[w], half, True)
    f_ = measure.edges(t[w], outp[w], half, False)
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
    try:
        if len(ri) < n_q + 1:
            raise measure.MeasureError("%d rising edges of outp after %g s" % (len(ri), t_q))
        wq = t <= ri[n_q] + 1e-12
        quad = quadrature_deg(t[wq], outp[wq], outq[wq], half, t_q)
    except measure.MeasureError as e:
        raise vco.BenchError("%s: quadrature: %s" % (name, e))
    return float(min(swings)), float(np.mean(duties)) * 100, f, quad, sub


# ---- input capacitance of one buffer as the ring sees it (sets the ring's Cf, analog/ring.sp)
CIN_VRING = 0.40       # ring swing 0..0.40 V, the mismatch point's vctrl
CIN_F = 4e9            # the output frequency
CIN_CYCLES = 12        # cycles run; the rises within the last three are measured
CIN_STEPS = 200        # time steps a cycle
CIN_CAL = "1f"         # a plain capacitor on the same drive: the method must read it back


def cin_deck(c):
    """One buffer (en high, outputs into 20 fF) with its inputs driven by complementary sines
    0..CIN_VRING at CIN_F through 0 V sources, and a calibration capacitor on a third drive."""
    a = CIN_VRING / 2
    per = 1.0 / CIN_F
    step = per / CIN_STEPS
    tstop = CIN_CYCLES * per
    return vco.header(c, "buffer input capacitance") + """
Vdd vdd 0 {vdd}
%s
Vp inp 0 SIN(%g %g %g 0 0 0)
Vn inn 0 SIN(%g %g %g 0 0 180)
Vk ink 0 SIN(%g %g %g 0 0 0)
Xb vdd 0 en inp inn outp outn buf
Cop outp 0 {20f*cfac}
Con outn 0 {20f*cfac}
Ck ink 0 %s
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
%s
.control
tran %g %g 0 %g
wrdata wave.dat v(inp) v(inn) i(vp) i(vn) i(vk) v(outp)
echo mulvane_run_complete
.endc
.end
""" % (drive.ctrl("en", 1), a, a, CIN_F, a, a, CIN_F, a, a, CIN_F, CIN_CAL, vco.OPTIONS,
       step, tstop, step)


def charge_cap(t, v, i, t_from):
    """Charge drawn per swing over swing: from each minimum of V after T_FROM to the next
    maximum, the integral of the current into the load (-I, I being the source's own current)
    over the rise of V; the mean of the rises, in F."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    q = np.concatenate(([0.0], np.cumsum(-0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    w = t >= t_from
    tw, vw, qw = t[w], v[w], q[w]
    mid = 0.5 * (np.max(vw) + np.min(vw))
    up = measure.edges(tw, vw, mid, True)
    if len(up) < 2:
        raise measure.MeasureError("fewer than two rises of the drive in the window")
    caps = []
    for e in up:
        if e - 0.5 / CIN_F < tw[0] or e + 0.5 / CIN_F > tw[-1]:
            continue                    # a rise cut by the window's ends
        lo = (tw > e - 0.5 / CIN_F) & (tw <= e)
        hi = (tw >= e) & (tw < e + 0.5 / CIN_F)
        if not lo.any() or not hi.any():
            continue
        k0 = np.nonzero(lo)[0][np.argmin(vw[lo])]
        k1 = np.nonzero(hi)[0][np.argmax(vw[hi])]
        caps.append((qw[k1] - qw[k0]) / (vw[k1] - vw[k0]))
    if not caps:
        raise measure.MeasureError("no whole rise of the drive in the window")
    return float(np.mean(caps))


def input_cap(c, folder):
    """(input capacitance of inp, of inn, calibration capacitor read back), F, from cin_deck."""
    name = "cin"
    sub = folder / name
    run_deck(cin_deck(c), sub, name)
    t, vp, vn, ip, in_, ik, outp = spice.read_wrdata(sub / "wave.dat", 6)
    tstop = CIN_CYCLES / CIN_F
    if t[-1] < tstop * (1 - 1e-6) - 1.0 / CIN_F / CIN_STEPS:
        raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
    if np.max(outp[t >= tstop - 2 / CIN_F]) - np.min(outp[t >= tstop - 2 / CIN_F]) < 0.9 * c["vdd"]:
        raise vco.BenchError("%s: the buffer does not switch at full swing" % name)
    t0 = tstop - 3.0 / CIN_F           # two or three whole rises of each drive
    return charge_cap(t, vp, ip, t0), charge_cap(t, vn, in_, t0), charge_cap(t, vp, ik, t0)


def mismatch(c, seed):
    rng = np.random.default_rng(seed)
    shifts = {}
    for inst, cell in MC_BLOCKS:
        for name in vco.devices(c, cell):
            shifts["%s.%s" % (inst, name)] = float(rng.normal(0.0, SIGMA))
    return vco.alter_lines(shifts)


RECOVER_CASES = (("with", 0.30, 0), ("with", 0.40, 3), ("with", 0.50, 7), ("after", 0.30, 0))
T_BUF_AFTER = 5e-9            # "after": buf_en rises this long after ring en (ring running)
RECOVER_RUN = 8e-9            # run length after buf_en's source edge (24 ns before 2026-12-24,
                              # 12 ns to 2026-12-25: the records of the whole run of 10ffef7 cut
                              # at 8 ns with a 4 ns tail give the same recovery in every case at
                              # the three corners, the steady duty within 0.17 %; at 7 ns slow's
                              # "after" case moves; note "buffer bench: CPU")
RECOVER_TAIL = 4e-9           # steady duty: mean over the cycles of this last stretch
FULL_SWING = 0.90             # share of vdd, as the swing row
DUTY_TOL = 0.02               # relative to the steady duty
GOOD_CYCLES = 3


BUF_LINES = ("Xbout vdd 0 en p0 n0 outp outn buf", "Xbdiv vdd 0 en p2 n2 dclk dclkb buf",
             "Xbq vdd 0 en p2 n2 outq outqn buf", "Xbdum vdd 0 en p0 n0 dmp dmn buf")


def own_buffers(text, buf_en):
    """A vco deck with each of its four buffers on its own supply (vddb1..vddb4) and enable
    (buf_en net), the supply currents as voltages ib1..ib4 (CCVS, 1 V per A, positive into the
    buffer)."""
    for k, a in enumerate(BUF_LINES, 1):
        if text.count(a) != 1:
            raise vco.BenchError("the vco deck's buffer line changed: %r" % a)
        b = a.split()
        b[1], b[3] = "vddb%d" % k, "buf_en"
        text = text.replace(a, " ".join(b))
    extra = "".join("Vddb%d vddb%d 0 {vdd}\nHib%d ib%d 0 Vddb%d -1\n" % ((k,) * 5)
                    for k in range(1, len(BUF_LINES) + 1)) + drive.ctrl("buf_en", buf_en)
    return text.replace("Xbias vdd 0 en ib_cp ib_reg bias", extra + "Xbias vdd 0 en ib_cp ib_reg bias", 1)


def standby(c, folder):
    """(worst supply current of one buffer in A, worst output distance from its rail in V)."""
    worst_i, worst_v = 0.0, 0.0
    outs = ("outp", "outn", "dclk", "dclkb", "outq", "outqn", "dmp", "dmn")
    currents = tuple("ib%d" % k for k in range(1, len(BUF_LINES) + 1))
    for state, en in (("held", 1), ("off", 0)):
        name = "standby_" + state
        tstop = 2e-9
        text = vco.deck(c, 0.40, 3, tstop, probes=outs + currents, ring_en=0, en=en, step=20e-12)
        sub = folder / name
        run_deck(own_buffers(text, 0), sub, name)
        cols = spice.read_wrdata(sub / "wave.dat", len(outs) + len(currents))
        t = cols[0]
        v = dict(zip(outs, cols[1:1 + len(outs)]))
        ib = [x[-1] for x in cols[1 + len(outs):]]
        if t[-1] < tstop * (1 - 1e-6) - 20e-12:
            raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
        if min(ib) <= 0:
            raise vco.BenchError("%s: a buffer's supply current is not positive (%s A)"
                                 % (name, ", ".join("%g" % x for x in ib)))
        worst_i = max([worst_i] + ib)
        # parked: each buffer's first output (in phase with inp) low, the second high
        for lo, hi in zip(outs[0::2], outs[1::2]):
            worst_v = max(worst_v, abs(v[lo][-1]), abs(c["vdd"] - v[hi][-1]))
    return worst_i, worst_v


def recovery_time(t, out, t_en, vdd, tail, full=FULL_SWING, tol=DUTY_TOL, good=GOOD_CYCLES):
    """From T_EN to the rising edge that starts the first of GOOD outp cycles that each swing
    >= FULL * VDD and have a duty within TOL (relative) of the steady duty: the mean duty of
    the cycles that start within the last TAIL of the record. Raises MeasureError when the
    record has no steady stretch or never recovers."""
    t = np.asarray(t, float)
    out = np.asarray(out, float)
    half = vdd / 2
    r = measure.edges(t, out, half, True)
    f_ = measure.edges(t, out, half, False)
    r = r[r > t_en]
    if len(r) < good + 4:
        raise measure.MeasureError("%d rising edges after en: too few" % len(r))
    cycles = []
    for a, b in zip(r[:-1], r[1:]):
        w = (t >= a) & (t < b)
        fall = f_[(f_ > a) & (f_ < b)]
        duty = (fall[0] - a) / (b - a) if len(fall) == 1 else float("nan")
        cycles.append((a, float(np.max(out[w]) - np.min(out[w])), duty))
    steady = [d for a, _, d in cycles if a >= t[-1] - tail]
    if len(steady) < 3 or not np.all(np.isfinite(steady)):
        raise measure.MeasureError("no steady stretch of clean cycles at the end of the record")
    d_ss = float(np.mean(steady))
    ok = [sw >= full * vdd and np.isfinite(d) and abs(d - d_ss) <= tol * d_ss
          for _, sw, d in cycles]
    for k in range(len(ok) - good + 1):
        if all(ok[k:k + good]):
            return cycles[k][0] - t_en, d_ss
    raise measure.MeasureError("outp never gives %d clean cycles in a row" % good)


def recover(c, folder, case, vctrl, band):
    """(recovery_time of outp for one case, the ring's frequency over the steady tail, Hz);
    the en pin is the buf_en net."""
    name = "recover_%s_v%03d_b%d" % (case, round(vctrl * 1000), band)
    t_buf = vco.T_RUN + (T_BUF_AFTER if case == "after" else 0.0)
    tstop = t_buf + RECOVER_RUN
    step = ring_step(c, vctrl, band)
    text = vco.deck(c, vctrl, band, tstop, probes=("outp", "buf_en"), step=step)
    sub = run_ring(c, own_buffers(text, [(0, 0), (t_buf, 1)]), folder / name, name, step=step)
    t, outp, en = spice.read_wrdata(sub / "wave.dat", 2)
    if t[-1] < tstop * (1 - 1e-6) - vco.STEP:
        raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
    t_en = measure.edges(t, en, c["vdd"] / 2, True)
    if len(t_en) != 1:
        raise vco.BenchError("%s: buf_en crosses vdd/2 upward %d times" % (name, len(t_en)))
    try:
        rec = recovery_time(t, outp, t_en[0], c["vdd"], RECOVER_TAIL)
    except measure.MeasureError as e:
        raise vco.BenchError("%s: %s" % (name, e))
    r = measure.edges(t, outp, c["vdd"] / 2, True)
    r = r[r >= t[-1] - RECOVER_TAIL]
    return rec + ((len(r) - 1) / (r[-1] - r[0]),)


def main():
    c = spice.corner()
    folder = c["dir"] / "buffer"
    # the recoveries first: their steady tails give the ring's frequency at each point, which
    # sizes the points' phase cycles (F_Q_SHARE)
    rec = [recover(c, folder, *k) for k in RECOVER_CASES]
    f_rec = {(v, band): r[2] for (case, v, band), r in zip(RECOVER_CASES, rec) if case == "with"}
    swing, quad = [], []
    duty_nom = None
    f_mc = None
    state = None
    for v, band in POINTS:
        mc = (v, band) == MC_POINT
        s, d, f, q, sub = run_point(c, folder, v, band, duty=mc, f_q=F_Q_SHARE * f_rec[(v, band)],
                                    write_op=mc and c["corner"] == "tt",
                                    loose=(v, band) in LOOSE_POINTS)
        swing.append(s)
        quad.append(q)
        spice.emit("quad_b%d_deg" % band, q)
        if mc:
            duty_nom, f_mc = d, f
            if c["corner"] == "tt":
                # the seeds' operating points start from the nominal one (.nodeset): at tt
                # 2.9 s of CPU against 7.8 s by gmin stepping, within 1.4 uV of it (seed 15)
                from benches import wake        # wake imports this module: not at the top
                state = wake.parse_raw(sub / "op.raw")
    spice.emit("swing_pct", min(swing) / c["vdd"] * 100)
    spice.emit("duty_nom_pct", duty_nom)
    spice.emit("quad_err_deg", max(abs(q - 90.0) for q in quad))
    cp, cn, ck = input_cap(c, folder)
    spice.emit("cin_p_ff", cp * 1e15)
    spice.emit("cin_n_ff", cn * 1e15)
    spice.emit("cin_cal_ff", ck * 1e15)
    i_sb, v_sb = standby(c, folder)
    spice.emit("standby_na", i_sb * 1e9)
    spice.emit("standby_out_mv", v_sb * 1e3)
    (folder / "recover.txt").write_text("".join(
        "%s %.2f V band %d: %.3f ns, steady duty %.2f %%, ring %.4g GHz\n"
        % (k + (r[0] * 1e9, r[1] * 100, r[2] / 1e9)) for k, r in zip(RECOVER_CASES, rec)))
    spice.emit("recover_ns", max(r[0] for r in rec) * 1e9)
    if c["corner"] == "tt":
        duties, quads = [], []
        for seed in range(1, SEEDS + 1):
            # the seeds run 0.89 to 1.11 of the nominal frequency (whole run on a1256b6)
            _, d, _, q, _ = run_point(c, folder, *MC_POINT, alters=mismatch(c, seed),
                                      name="mc_seed%02d" % seed, f_q=0.8 * f_mc, state=state)
            duties.append(d)
            quads.append(q)
        (folder / "mc.txt").write_text("".join(
            "seed %d: duty %.3f %%, I to Q %.3f deg\n" % (k, d, q)
            for k, (d, q) in enumerate(zip(duties, quads), 1)))
        spice.emit("duty_min_pct", min(duties))
        spice.emit("duty_max_pct", max(duties))
        spice.emit("quad_mc_min_deg", min(quads))
        spice.emit("quad_mc_max_deg", max(quads))
        spice.emit("quad_mc_err_deg", max(abs(q - 90.0) for q in quads))
        spice.emit("mc_seeds", len(duties), "%d")
    write_cpu(folder)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("buffer bench failed: %s\n" % e)
        sys.exit(1)
