"""Wake bench: the ring woken from rest, the phase-aligned wake of the whole wake path, and the
PLL's standby current, at one corner.

Run from the repo root (env PYTHONPATH=. python3 benches/wake.py) by signoff at a corner. The
lock point and the standby point come first, one deck at a time; then the three cases of part 2
and the cases of part 1 run WORKERS simulators at once (one thread each; MULVANE_WAKE_WORKERS
sets another count). With MULVANE_STEPS=1 the bench runs, instead of its rows, the proof of its
step and tolerance choices (steps_proof(): the latched wakes' held step, the edge run's chgtol).

1. Latched wakes (row wake_unlatched). Each case is a deck of benches/vco.py started with
   every node at 0 V (`uic`) and every enable low; the bias and the regulator are enabled at
   T_EN, the ring's en is released at T_RING, when the control logic would (vring within 50 mV
   of vctrl = 0.40 V, the regulator's offset under mismatch, and settled to 5 mV over the last
   5 ns, both at the release's source edge T_RING; checked here, else the bench fails). Cases:
   every band nominal, and bands 0 and 7 with each of SEEDS fixed mismatch seeds (delvtrand
   per transistor of ring, regulator, bias and buffers, normal with 15 mV sigma, applied with
   ngspice `alter`). A cycle of p0 counts as full swing when p0 goes above 80 % and below 20 %
   of vring within it (between rising crossings of vring/2). A case is latched when fewer than
   10 full-swing cycles follow the release within T_AFTER. Each case runs in two runs: the held
   39.5 ns (ring held, nothing oscillates) in gear, its wake to LATCH_WAKE at a 20 ps largest
   step and its tail from there at LATCH_TAIL_STEP, then from every node voltage at its end
   through the release at the vco deck's 5 ps in trap, to LATCH_FIRST after the release, and
   on to T_AFTER only when the ring has not made its 10 cycles by then.

2. Phase-aligned wake (design review R16). The top deck (analog/mulvane_pll.sp, every block)
   with the pump off and the filter's C1 and C2 charged to the lock point: vctrl is held by
   the filter itself, so the regulator's wake kicks it through the filter's own impedance, as
   it will on the chip. The deck starts in standby (operating point: bias and regulator off,
   ring held, buffers parked, dividers and detector held, pump off, preset off, band held),
   and runs in two_runs(): the held run to 0.5 ns before ring_en with ref held low (it reaches
   only the detector, held in reset until edge k), then the edges at TOP_STEP with chgtol
   1e-16 (OPT_EDGE; the steps proof runs them at 1e-17 as well). A
   250 MHz reference through kit inverters clocks the sequence; every control is a source
   edge CTRL_LAG after the reference's source edge, through kit inverters (benches/drive.py),
   as the logic's flip-flops drive them: reg_en = 1 at edge w; ring_en = buf_en = 1 at edge
   k-4 = w+8; div_run = pfd_rstb = 1 at edge k = w+12; cp_en stays 0 (vctrl held). The lock
   point: the band the logic's search picks at the corner's vmid (model/mulvane.py's
   band_search_pick when it is there, else the band whose frequency at vmid is nearest
   4 GHz; `band_rule` says which), and the control voltage that runs the ring at 4.0 GHz in it
   (secant on benches/vco.py decks). Cases: nominal and WAKE_SEEDS (delvtrand per transistor
   of bias, regulator, ring, both buffers and both dividers, 15 mV sigma), each seed at its own
   control voltage for 4 GHz (Newton steps on vco decks with the same shifts on the blocks they
   hold), where the loop would have held it before standby: the regulator's offset under
   mismatch moves the ring by several per cent at a fixed vctrl. The ring runs about 0.2 %
   faster in the top deck than in the vco deck (its dividers load dclk): over the 16 ns from
   ring_en to edge k that moves its phase by some 30 ps in every case alike.
   The release is retimed inside div2 (analog/div2.sp): div_run's rise is taken by a
   synchroniser on a falling dclk edge, whose output frees the counting flip-flop (div2's
   internal reset rstc falls) about half a ring period before the rising edge it counts
   first. The race of the first count is therefore between the internal release and the
   rising dclk edges, and that is the release margin measured here (row wake_release_margin,
   the least time from the dividers' release to a rising dclk edge, with the release now at
   the internal reset that actually frees the count, not at the div_run pin, which no longer
   frees it). The pin's own race is now with the falling edge at which the synchroniser
   samples it: a release near that edge is taken on it or one ring period later, a choice
   between two whole counts that cannot miscount but moves the first fb edge by a ring period;
   it is printed as sample_margin_ps (no row) and shows in the offset's spread. Per case:
     - the first fb rising edge after the release, less ref edge k+1 (pin crossings, vdd/2);
     - the least time from the internal release (rstc crossing vdd/2) to a rising edge of dclk
       (the edge the dividers count) and to any edge of dclk;
     - the least time from div_run's crossing at the dividers' pin to a falling dclk edge;
     - dclk rising edges counted from the internal release to the first fb edge and between
       the next NFB fb edges: each must be N = 16.

3. Standby current (design review R14). The top deck parked as the logic leaves it in
   standby (cp_en = 0, div_run = pfd_rstb = 0, ring_en = buf_en = 0, reg_en = 0, preset = 0,
   band held) with vctrl held at the lock point by an ideal source on the filter's node:
   operating point. The supply current is the PLL's (drivers on their own supply); the
   source's current is the leakage out of vctrl, and the droop over 10 us is that current into
   C1 + C2 = 102.5 pF x cfac. The operating point needs a shunt on every node at fast (see
   STANDBY_RSHUNT): each figure is taken at three shunts and extrapolated to none.

Prints, each as `name = number`:
  latched_cases, cases, time_ns     part 1 (time_ns: worst ring en pin to 10th full-swing cycle)
  vmid_v, band, band_rule (1 = the logic's search, 0 = nearest 4 GHz), vctrl_v, f_vco_ghz
                    (nominal lock point; each seed's control voltage is printed in a # line)
  first_fb_offset_ps (nominal), first_fb_offset_min_ps, first_fb_offset_max_ps,
  fb_offset_spread_ps (max - min over nominal and seeds)
  release_margin_ps (least, internal release to a rising dclk edge), release_margin_any_ps
                    (to any dclk edge), sample_margin_ps (least, div_run at the pin to a
                    falling dclk edge: the synchroniser's race)
  count_errors      fb intervals (first one included) not of N dclk rising edges, all cases
  vring_release_mv  worst |vring - vctrl| at the ring_en pin crossing, over the cases
  ctrl_lag_ps       div_run pin crossing after the ref pin crossing at edge k (nominal)
  standby_ua        supply current in standby (operating point, extrapolated to no shunt)
  standby_fit_pct   worst misfit of the standby figures' lines in the shunt's conductance
  vctrl_leak_na     current out of vctrl in standby (positive: vctrl droops; as standby_ua)
  droop_10us_mv     droop of vctrl over 10 us of standby from that current
  cpu_s
"""
import os
import sys
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would stand
# in for the model package: take it off, so `model` is the package at the root.
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import spice, measure
from benches import vco, buffer, drive

VCTRL = 0.40
T_EN = 1e-9
T_RING = 40e-9
T_AFTER = 8e-9
SEEDS = (1, 2)
SEED_BANDS = (0, 7)
CYCLES = 10
VRING_TOL = 0.050        # vring is up: within 50 mV of vctrl (regulator offset under mismatch)
VRING_SETTLE = 0.005     # and moved less than 5 mV in the last 5 ns

# ---- the whole wake path on the top deck
FREF = 250e6
TREF = 1 / FREF
N = 16
NSEL = (1, 0)            # nsel1 nsel0 = 10: /8 after the /2, N = 16
FTARGET = N * FREF
T0 = 1e-9                # source edge of ref edge 0
CTRL_LAG = 80e-12        # control source edge after the ref source edge: ~50 ps after the ref
                         # pin's crossing (the pin follows its source by ~30 ps); ctrl_lag_ps
                         # prints what the pins show
W_EDGE = 1               # edge w (reg_en)
VRING_WAIT = 8           # edges from w to k-4 (ring_en, buf_en)
BUF_LEAD = 4             # edges from k-4 to k (div_run, pfd_rstb)
NFB = 2                  # fb periods counted after the first fb edge
TOP_STEP = 2e-12         # largest step of the top deck: 2.5 ps stopped at fast on the divider
                         # buffer's first edges after buf_en, as in the loop bench (doc/notes/loop-timestep.md)
WAKE_SEEDS = (11, 12)
WORKERS = 2              # simulators at once (one thread each): the three wake cases, then the
                         # latched wakes; signoff runs benches side by side, so the bench takes
                         # two cores (MULVANE_WAKE_WORKERS sets another count, at least 1)
WAKE_RSHUNT = 1e10       # the wake transients start parked, as the standby point: at fast their
                         # operating point fails without a shunt on every node ("timestep too
                         # small" at the initial time point, doc/notes/wake-standby-op.md); 100
                         # pA/V: 43 pA out of vctrl, 0.03 mV on C1 + C2 over the 60 ns of a case
WAKE_STEPS = (TOP_STEP, TOP_STEP / 2)   # the edge run once more at 1 ps if it stops at 2 ps
                         # (a scratch deck of div2's retimed release at fast stopped at 2 ps on
                         # its internal reset node with 15 ps clock edges and ran at 1 ps)
CLOAD = 20e-15           # the link's load on each output
C_FILTER = 102.5e-12     # C1 + C2 before cfac (analog/lpf.sp)
MC_TOP = (("xpll.xbias", "bias"), ("xpll.xreg", "reg"), ("xpll.xring", "ring"),
          ("xpll.xbout", "buf"), ("xpll.xbdiv", "buf"), ("xpll.xd2", "div2"),
          ("xpll.xd678", "div678"), ("xpll.xbq", "buf"), ("xpll.xbdum", "buf"))
# (the Q buffer and the dummy are drawn last, so each seed keeps its draws for the others)
CONTROLS = ("band2", "band1", "band0", "nsel1", "nsel0", "reg_en", "ring_en", "buf_en",
            "cp_en", "preset", "div_run", "pfd_rstb")


def edge_time(k):
    """Source time of ref rising edge K."""
    return T0 + k * TREF


def ctrl_at(k):
    """Source time of a control that the logic changes at ref edge K."""
    return edge_time(k) + CTRL_LAG


def top_deck(c, waves, tstop, step=TOP_STEP, probes=("ref", "fb"), ics=None, alters="",
             uic=False, tstart=0.0, ref_delay=T0, extra="", write=None, analysis=None,
             rshunt=1e10, options=None):
    """The top deck: mulvane_pll with its controls from kit inverters on their own supply.

    WAVES: {control: level or [(t, level), ...]} for every name in CONTROLS. ICS: {node:
    volts} for .ic. PROBES: nodes written to wave.dat. ANALYSIS replaces the transient (e.g.
    an operating point with its own prints); WRITE adds control lines after the analysis.
    """
    missing = [n for n in CONTROLS if n not in waves]
    if missing:
        raise vco.BenchError("top deck: controls not given: %s" % ", ".join(missing))
    root = Path.cwd()
    lines = ["* Mulvane wake path, corner %s" % c["corner"],
             spice.preamble(c).rstrip(),
             ".include %s" % (root / "analog/mulvane_pll.sp"),
             drive.kit_cells().rstrip(),
             "Vdd vdd 0 {vdd}",
             "* bench drivers on their own supply, so the supply current is the PLL's alone",
             "Vdrv vdrv 0 {vdd}",
             drive.clock("ref", TREF, delay=ref_delay, vdd_net="vdrv").rstrip()]
    for n in CONTROLS:
        lines.append(drive.ctrl(n, waves[n], "vdrv").rstrip())
    lines += ["Xpll vdd 0 ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset"
              " div_run pfd_rstb outp outn fb lup ldn outq outqn mulvane_pll",
              "Cl_outp outp 0 %g" % CLOAD,
              "Cl_outn outn 0 %g" % CLOAD,
              "Cl_outq outq 0 %g" % CLOAD,
              "Cl_outqn outqn 0 %g" % CLOAD]
    if extra:
        lines.append(extra.rstrip())
    if ics:
        lines.append(".ic " + " ".join("v(%s)=%.6f" % (n, v) for n, v in sorted(ics.items())))
    lines += ["* rshunt: 100 pA/V on each node, so that the dynamic nodes of the held dividers",
              "* have an operating point (the OSDI devices add no gmin); chgtol, itl1: as the loop",
              "* bench (doc/notes/loop-timestep.md)",
              ".option %s%s" % (options or OPT_TOP, " rshunt=%g" % rshunt if rshunt else ""),
              ".control",
              alters.rstrip()]
    if analysis is None:
        lines.append("tran %g %g %g %g%s" % (step, tstop, tstart, step, " uic" if uic else ""))
        lines.append("wrdata wave.dat %s" % " ".join("v(%s)" % p for p in probes))
    else:
        lines.append(analysis.rstrip())
    if write:
        lines.append(write.rstrip())
    lines += ["echo mulvane_run_complete", ".endc", ".end", ""]
    return "\n".join(l for l in lines if l != "")


def band_waves(band):
    b2, b1, b0 = vco.bits(band)
    return {"band2": b2, "band1": b1, "band0": b0, "nsel1": NSEL[0], "nsel0": NSEL[1]}


def top_mismatch(c, seed):
    """`alter` lines for the top deck and for the regulator-and-ring deck of benches/vco.py:
    delvtrand per transistor of the wake path, normal, 15 mV sigma, SEED; the vco deck takes
    the same shifts on the blocks it has (bias, regulator, ring, buffers)."""
    rng = np.random.default_rng(seed)
    shifts = {}
    for inst, cell in MC_TOP:
        for name in vco.devices(c, cell):
            shifts["%s.%s" % (inst, name)] = float(rng.normal(0.0, buffer.SIGMA))
    in_vco = ("xpll.xbias.", "xpll.xreg.", "xpll.xring.", "xpll.xbout.", "xpll.xbdiv.",
              "xpll.xbq.", "xpll.xbdum.")
    own = {k[len("xpll."):]: v for k, v in shifts.items() if k.startswith(in_vco)}
    return vco.alter_lines(shifts), vco.alter_lines(own)


# ---- two runs: a held phase at a large step, then the edges at the top deck's step

KEEP = 0.1e-9            # the first run keeps only its last 0.1 ns: the state for the second
OPT_UIC = "method=trap reltol=1e-4 chgtol=1e-17 itl1=500"
# reltol 1e-4 in a held run from 0 V: at the default, trap stopped with "timestep too small" on
# a static node of the reference driver's first kit inverter; from an operating point it would
# lose the operating point, so runs from one keep the default (doc/notes/startup-timestep.md)
OPT_TOP = "method=trap chgtol=1e-17 itl1=500"
# The edge runs (wake, and the start-up bench's run after the release) at chgtol 1e-16: with
# the ring running, 1e-17 rejected some 5 % of the time points (468 rejected against 8445
# accepted over 8 ns of the start-up run at fast, 1 ps), 1e-16 none, the step at its largest
# throughout; the ring's edges moved 0.3 ps over those 36 cycles. The wake's edge runs at tt:
# 14,710 time points against 16,054 to 16,537, each case's first fb offset +2.8 to +3.4 ps,
# the spread +0.2 ps (doc/notes/wake-cpu.md)
OPT_EDGE = "method=trap chgtol=1e-16 itl1=500"
# The held run once more in gear when trap stops in it: at fast (-40 C) trap stopped at 6.7 ns
# of the parked top deck's held run ("timestep too small", trouble at the reference driver's
# first inverter output ref_b, static with ref low), while the regulator woke, as the loop
# bench's reference driver did (design review R12). Nothing oscillates in the held run (the ring
# is held until after the split), so gear's damping of the ring's frequency does not enter; the
# edges are all in the second run, in trap (doc/notes/wake-standby-op.md).
OPT_HELD_GEAR = "method=gear chgtol=1e-17 itl1=500"


def parse_raw(path):
    """{node: volts} at the last point of an ngspice ascii raw file (node voltages only)."""
    p = Path(path)
    if not p.is_file():
        raise spice.SpiceError("raw file missing: %s" % p)
    lines = p.read_text(errors="replace").splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise spice.SpiceError("%s: not an ngspice ascii raw file" % p)
    names = []
    for l in lines[iv + 1:iv + 1 + nvar]:
        f = l.split()
        if len(f) < 3:
            raise spice.SpiceError("%s: garbled variable line %r" % (p, l))
        names.append((f[1], f[2]))
    vals = []
    for l in lines[ival + 1:]:
        f = l.split()
        if f:
            vals.append(f[-1])
    if npts < 1 or len(vals) != nvar * npts:
        raise spice.SpiceError("%s: %d values for %d variables x %d points"
                               % (p, len(vals), nvar, npts))
    out = {}
    try:
        for (name, kind), v in zip(names, vals[-nvar:]):
            if kind != "voltage" or "#" in name:
                continue
            if name.lower().startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            out[name.lower()] = float(v)
    except ValueError:
        raise spice.SpiceError("%s: a value that is not a number" % p)
    if not out:
        raise spice.SpiceError("%s: no node voltages" % p)
    return out


def two_runs(c, folder, name, waves_of, t_split, tstop, probes, alters="", ics=None,
             uic=False, step1=100e-12, ref_held=False, rshunt=None, steps=(TOP_STEP,),
             held_options=None, run_options=None):
    """Run the top deck to T_SPLIT at a largest step STEP1 (from the operating point with ICS,
    or from every node at 0 V with UIC), then from every node voltage at its end, with every
    source shifted by T_SPLIT, to TSTOP at the largest step STEPS[0] (and, if ngspice stops
    there with "timestep too small", once more at each next step of STEPS). WAVES_OF(shift)
    gives the controls with times less SHIFT. T_SPLIT must fall in the low half of a ref
    cycle. Returns the columns of the second run's PROBES, times in the first run's time base.
    REF_HELD keeps ref low through the first run (it reaches only the detector: for a first
    run with the detector in reset). RSHUNT: a shunt on every node in both runs (None: none).
    HELD_OPTIONS: the held run's .option texts, each tried when the one before stopped with
    "timestep too small" (default: trap, then gear). RUN_OPTIONS: the second run's .option
    text (default OPT_TOP)."""
    ph = (t_split - T0) % TREF
    if t_split <= T0 or not (TREF / 2 + 2 * drive.EDGE < ph < TREF - 0.1e-9):
        raise vco.BenchError("%s: split at %g s is not in a low half of ref" % (name, t_split))
    held = held_options or (OPT_UIC if uic else OPT_TOP, OPT_HELD_GEAR)
    for k, opts in enumerate(held):
        sub1 = Path(folder) / (name + ("_held" if k == 0 else
                                       "_held_gear" if opts == OPT_HELD_GEAR else
                                       "_held_%d" % k))
        try:
            spice.run(top_deck(c, waves_of(0.0), t_split, ics=ics, alters=alters, rshunt=rshunt,
                               ref_delay=t_split + TREF if ref_held else T0, options=opts,
                               analysis="tran 1e-12 %g %g %g%s\nset filetype=ascii\n"
                               "write end.raw" % (t_split, t_split - KEEP, step1,
                                                  " uic" if uic else "")),
                      sub1, name + "_held")
            break
        except spice.SpiceError:
            # trap's numerical stop in the held run (nothing oscillates in it): once more in gear
            log = (sub1 / (name + "_held.log")).read_text(errors="replace").lower()
            if "timestep too small" not in log or k == len(held) - 1:
                raise
            if held[k + 1] == OPT_HELD_GEAR:
                print("# %s: the held run stopped in trap (timestep too small); again in gear"
                      % name, flush=True)
            else:
                print("# %s: the held run stopped (timestep too small); again with %s"
                      % (name, held[k + 1]), flush=True)
    state = parse_raw(sub1 / "end.raw")
    for n in ("xpll.vctrl", "xpll.vring", "xpll.p0"):
        if n not in state:
            raise vco.BenchError("%s: the held run's end state lacks node %s" % (name, n))
    ics2 = {n: v for n, v in state.items()
            if n not in ("vdd", "vdrv") and not n.endswith("_src")}
    k_next = np.ceil((t_split - T0) / TREF)
    for i, step in enumerate(steps):
        sub2 = Path(folder) / (name if i == 0 else "%s_step%d" % (name, i))
        try:
            spice.run(top_deck(c, waves_of(t_split), tstop - t_split, step=step, probes=probes,
                               ics=ics2, alters=alters, rshunt=rshunt,
                               ref_delay=T0 + k_next * TREF - t_split, options=run_options),
                      sub2, name)
            break
        except spice.SpiceError:
            # a numerical stop is run again at the next step; anything else fails the bench
            log = (sub2 / (name + ".log")).read_text(errors="replace").lower()
            if "timestep too small" not in log or i == len(steps) - 1:
                raise
            print("# %s: stopped at a %.3g s largest step (timestep too small); again at %.3g s"
                  % (name, step, steps[i + 1]), flush=True)
    cols = spice.read_wrdata(sub2 / "wave.dat", len(probes))
    if cols[0][-1] < (tstop - t_split) * (1 - 1e-6) - step:
        raise vco.BenchError("%s: run stopped at %g s of %g s" % (name, cols[0][-1] + t_split,
                                                                 tstop))
    cols[0] = cols[0] + t_split
    return cols


def shifted(steps, shift):
    """Controls {name: level or [(t, level)]} with every time less SHIFT, the level at SHIFT
    first."""
    out = {}
    for n, s in steps.items():
        if isinstance(s, (int, float)):
            out[n] = s
            continue
        lvl, rest = 0, []
        for t, v in s:
            if t <= shift:
                lvl = v
            else:
                rest.append((t - shift, v))
        out[n] = [(0, lvl)] + rest
    return out


# ---- measurements on the wake transient (tests/test_wake.py holds them to known signals)

def release_margins(t_rel, clk_rise, clk_fall):
    """Least time (s) from the release T_REL to a rising edge of the divider clock, and to any
    edge of it. Edges on both sides count; no edge at all is an error."""
    r = np.asarray(clk_rise, float)
    f = np.asarray(clk_fall, float)
    if len(r) == 0 or len(f) == 0:
        raise measure.MeasureError("no divider clock edge near the release")
    if not (r.min() < t_rel < r.max()):
        raise measure.MeasureError("release not between two rising clock edges")
    rise = float(np.min(np.abs(r - t_rel)))
    return rise, min(rise, float(np.min(np.abs(f - t_rel))))


def fb_counts(t_rel, clk_rise, fb_rise, period):
    """Divider clock rising edges from T_REL to the first fb edge and between fb edges.

    Each fb edge is made by a clock edge before it; the count up to the first fb edge is the
    count of clock edges in (T_REL, fb1], which is the divider's count only while the clock
    to fb delay is under a clock period: checked on every fb edge against PERIOD (the ring's),
    and an error if not. Returns the list of counts (first interval first)."""
    r = np.asarray(clk_rise, float)
    fb = np.asarray(fb_rise, float)
    fb = fb[fb > t_rel]
    if len(fb) < 2:
        raise measure.MeasureError("fewer than two fb edges after the release")
    for e in fb:
        before = r[r < e]
        if len(before) == 0 or e - before[-1] >= 0.8 * period:
            raise measure.MeasureError("fb edge at %.4g s not within 0.8 clock period of a "
                                       "clock edge: count can't be attributed" % e)
    if r.max() < fb[-1]:
        raise measure.MeasureError("clock record ends before the last fb edge")
    bounds = np.concatenate([[t_rel], fb])
    return [int(np.count_nonzero((r > a) & (r <= b))) for a, b in zip(bounds[:-1], bounds[1:])]


def full_swing_end(t, v, t0, ncyc, vtop):
    """End time of the NCYC-th full-swing cycle of V after T0 (between rising crossings of
    VTOP/2, reaching above 80 % and below 20 % of VTOP), or None if it never comes."""
    e = measure.edges(t, v, vtop / 2, True)
    e = e[e > t0]
    full = 0
    for a, b in zip(e[:-1], e[1:]):
        w = (t >= a) & (t <= b)
        if np.max(v[w]) >= 0.8 * vtop and np.min(v[w]) <= 0.2 * vtop:
            full += 1
            if full == ncyc:
                return b
    return None


# ---- part 1: latched wakes on the regulator-and-ring deck

# The case in two runs: the held run from 0 V (uic) to LATCH_SPLIT at LATCH_HELD_STEP, in gear
# (the ring is held all through it: nothing oscillates, the bias and the regulator wake and
# settle), then from every node voltage at its end (.ic, operating point with them held)
# through the ring's release to T_RING + T_AFTER at the vco deck's step, in trap. The held
# 39.5 ns were 8000 of the one-run case's 9800 steps (tt, band 0). In trap the held run stopped
# ("timestep too small") at 25, 50 and 100 ps on the en driver's first edge (tt, band 0, 3, 7);
# in gear at 100 ps it stopped at 11.7 ns (tt, band 7, seed 2); at 50 ps none stopped at tt but
# 9 of 12 did at fast (8.7 ns, en_b / n3), and at 10 ps band 4 at fast did; at 20 ps bands 1
# and 4 and band 7 seed 2 at fast ran through. A held run that stops runs again at the vco
# deck's 5 ps. The held run keeps its data from LATCH_KEEP on, for vring 5 ns before the
# release.
# The held run is itself two runs: the wake (en's edge, the bias and the regulator waking, vring
# rising through 8 to 15 ns at tt, band 0) to LATCH_WAKE at LATCH_HELD_STEP, then from every
# node voltage at its end to LATCH_SPLIT at a largest step LATCH_TAIL_STEP, in gear as before:
# vring's tail (393 mV at 20 ns, 400.6 mV at 39.5 ns, tt, band 0) sets the step there, nothing
# fast is left; the 20 ps largest step held some 1000 of the held run's 2000 points on it. A
# tail that stops runs again at the held run's step.
LATCH_SPLIT = T_RING - 0.5e-9
LATCH_HELD_STEP = 20e-12
LATCH_KEEP = T_RING - 6e-9
LATCH_WAKE = 20e-9
LATCH_TAIL_STEP = 200e-12
LATCH_HELD_OPT = ".option method=gear reltol=1e-4"
# The run after the release stops at LATCH_FIRST after the ring en source edge when the ring has
# made its CYCLES full-swing cycles by then (3.24 / 3.50 / 2.94 ns at the most at tt / slow /
# fast, doc/notes/wake-cpu.md; 5 ns before), and goes on to T_AFTER from its end state when it
# has not: the count within T_AFTER is the row's.
LATCH_FIRST = 3.75e-9


def _latch_run(text, folder, name):
    """Run a part-1 deck; trap's numerical stop ("timestep too small", after spice.run's own
    reordered try) once more in gear. Returns the folder that holds the run."""
    sub = Path(folder) / name
    try:
        spice.run(text, sub, name)
        return sub
    except spice.SpiceError:
        # At fast, trap stopped 2.35 ps into a run from 0 V (uic) on the en driver's first
        # inverter output (band 3, nominal): a numerical stop, once more in gear. Gear damps a
        # ring's growth, never starts a latched one, so a case it shows oscillating did
        # oscillate (doc/notes/wake-ring-release-kick.md).
        log = (sub / (name + ".log")).read_text(errors="replace").lower()
        trap = ".option method=trap reltol=1e-4"
        if "timestep too small" not in log or text.count(trap) != 1:
            raise
        print("# %s: trap stopped (timestep too small); again in gear" % name, flush=True)
        sub = Path(folder) / (name + "_gear")
        spice.run(text.replace(trap, ".option method=gear reltol=1e-4"), sub, name)
        return sub


def latch_held_deck(c, band, alters, step, t_end=LATCH_WAKE):
    """Text of the wake of a part-1 case's held run: from 0 V to T_END at a largest step STEP,
    in gear, the last 0.1 ns kept (vring from LATCH_KEEP on when T_END is past it), every node
    voltage at its end in end.raw."""
    text = vco.deck(c, VCTRL, band, t_end, alters, probes=("vring",),
                    ring_en=[(0, 0), (T_RING, 1)], en=[(0, 0), (T_EN, 1)], start_ops=False,
                    step=step, options=LATCH_HELD_OPT)
    tran = "tran %g %g 0 %g uic" % (step, t_end, step)
    if text.count(tran) != 1 or text.count("wrdata wave.dat v(vring)") != 1:
        raise vco.BenchError("the vco deck's transient line is not as expected")
    # the first step as the vco deck's (a tenth of tstep): from 0 V a first step of 5 ps
    # stopped gear at 7 ps (tt, band 7)
    text = text.replace(tran, "tran %g %g %g %g uic" % (vco.STEP, t_end,
                                                         min(LATCH_KEEP, t_end - KEEP), step))
    return text.replace("wrdata wave.dat v(vring)",
                        "wrdata wave.dat v(vring)\nset filetype=ascii\nwrite end.raw")


def latch_tail_deck(c, band, alters, state, step):
    """Text of the tail of a part-1 case's held run: from every node voltage of STATE (.ic, the
    held run's wake at LATCH_WAKE) to LATCH_SPLIT at a largest step STEP, in gear, en high and
    the ring held; vring kept from LATCH_KEEP on, every node voltage at its end in end.raw."""
    ics = {n: v for n, v in state.items() if n not in ("vdd", "vcs") and not n.endswith("_src")}
    span = LATCH_SPLIT - LATCH_WAKE
    text = vco.deck(c, VCTRL, band, span, alters, probes=("vring",), ring_en=0, en=1,
                    start_ops=True, step=step, options=LATCH_HELD_OPT)
    tran = "tran %g %g 0 %g" % (step, span, step)
    wr = "wrdata wave.dat v(vring)"
    if text.count("\n.control\n") != 1 or text.count(wr) != 1 or text.count(tran) != 1:
        raise vco.BenchError("the vco deck's control block is not as expected")
    text = text.replace("\n.control\n", "\n.ic %s\n.control\n" % " ".join(
        "v(%s)=%.6f" % (n, v) for n, v in sorted(ics.items())))
    text = text.replace(tran, "tran %g %g %g %g" % (vco.STEP, span, LATCH_KEEP - LATCH_WAKE,
                                                     step))
    return text.replace(wr, wr + "\nset filetype=ascii\nwrite end.raw")


def latch_held(c, folder, name, band, alters, step=None):
    """The held run of a part-1 case: its wake (latch_held_deck(), STEP default
    LATCH_HELD_STEP) to LATCH_WAKE, then its tail (latch_tail_deck()) to LATCH_SPLIT. Returns
    ({node: volts} at its end, (t, vring) from LATCH_KEEP on)."""
    step = step or LATCH_HELD_STEP
    sub = Path(folder) / (name + "_held")
    try:
        spice.run(latch_held_deck(c, band, alters, step), sub, name + "_held")
    except spice.SpiceError:
        # a numerical stop at the large step: once more at the vco deck's step, as the one
        # run from 0 V was (it ran in gear where trap stopped)
        log = (sub / (name + "_held.log")).read_text(errors="replace").lower()
        if "timestep too small" not in log or step <= vco.STEP:
            raise
        print("# %s_held: stopped at a %.3g s largest step (timestep too small); again at "
              "%.3g s" % (name, step, vco.STEP), flush=True)
        step = vco.STEP
        sub = Path(folder) / (name + "_held_step")
        spice.run(latch_held_deck(c, band, alters, step), sub, name + "_held")
    state = parse_raw(sub / "end.raw")
    if "vring" not in state or "p0" not in state:
        raise vco.BenchError("%s: the held run's wake lacks vring or p0 at its end" % name)
    tail_step = LATCH_TAIL_STEP
    sub = Path(folder) / (name + "_tail")
    try:
        spice.run(latch_tail_deck(c, band, alters, state, tail_step), sub, name + "_tail")
    except spice.SpiceError:
        log = (sub / (name + "_tail.log")).read_text(errors="replace").lower()
        if "timestep too small" not in log:
            raise
        print("# %s_tail: stopped at a %.3g s largest step (timestep too small); again at "
              "%.3g s" % (name, tail_step, step), flush=True)
        tail_step = step
        sub = Path(folder) / (name + "_tail_step")
        spice.run(latch_tail_deck(c, band, alters, state, tail_step), sub, name + "_tail")
    t, vring = spice.read_wrdata(sub / "wave.dat", 1)
    t = t + LATCH_WAKE
    if t[-1] < LATCH_SPLIT * (1 - 1e-6) - tail_step or t[0] > T_RING - 5e-9:
        raise vco.BenchError("%s: held run covers %g to %g s" % (name, t[0], t[-1]))
    state = parse_raw(sub / "end.raw")
    if "vring" not in state or "p0" not in state:
        raise vco.BenchError("%s: the held run's end state lacks vring or p0" % name)
    return state, (t, vring)


def latch_from_deck(c, band, alters, state, span, ring_en, probes, hand_on=False):
    """Text of a part-1 run of SPAN from every node voltage of STATE (.ic; en high; RING_EN:
    the ring en wave in this run's time), at the vco deck's step, trap. HAND_ON: every node
    voltage at its end written to end.raw."""
    ics = {n: v for n, v in state.items() if n not in ("vdd", "vcs") and not n.endswith("_src")}
    text = vco.deck(c, VCTRL, band, span, alters, probes=probes, ring_en=ring_en, en=1,
                    start_ops=True)
    wr = "wrdata wave.dat %s" % " ".join("v(%s)" % p for p in probes)
    tran = "tran %g %g 0 %g" % (vco.STEP, span, vco.STEP)
    if text.count("\n.control\n") != 1 or text.count(wr) != 1 or text.count(tran) != 1:
        raise vco.BenchError("the vco deck's control block is not as expected")
    text = text.replace("\n.control\n", "\n.ic %s\n.control\n" % " ".join(
        "v(%s)=%.6f" % (n, v) for n, v in sorted(ics.items())))
    if hand_on:
        # every vector at the run's end alone: linearize on one tstep that is the whole run
        text = text.replace(tran, "tran %g %g 0 %g" % (span, span, vco.STEP))
        text = text.replace(wr, wr + "\nlinearize\nset filetype=ascii\nwrite end.raw")
    return text


def latch_from(c, folder, name, band, alters, state, t_from, t_to, ring_en, probes,
               hand_on=False):
    """A part-1 run (latch_from_deck()) from T_FROM to T_TO, gear if trap stops. Returns the
    columns of PROBES, times from the start of the case, and the run's folder."""
    span = t_to - t_from
    sub = _latch_run(latch_from_deck(c, band, alters, state, span, ring_en, probes, hand_on),
                     folder, name)
    cols = spice.read_wrdata(sub / "wave.dat", len(probes))
    if cols[0][-1] < span * (1 - 1e-6) - vco.STEP:
        raise vco.BenchError("%s: run stopped at %g s" % (name, cols[0][-1] + t_from))
    cols[0] = cols[0] + t_from
    return cols, sub


def case(c, folder, band, seed, one_run=False):
    """Time (s) from the ring en pin to the end of the CYCLES-th full-swing cycle of p0, or
    None when the case latched. ONE_RUN: the whole case as one run from 0 V at the vco deck's
    step (the proof of the two runs' held step, MULVANE_STEPS)."""
    name = "wake_b%d_s%d" % (band, seed)
    alters = buffer.mismatch(c, seed) if seed else ""
    tstop = T_RING + T_AFTER
    probes = ("p0", "n0", "vring", "ring_en")
    if one_run:
        name += "_one"
        text = vco.deck(c, VCTRL, band, tstop, alters, probes=probes,
                        ring_en=[(0, 0), (T_RING, 1)], en=[(0, 0), (T_EN, 1)],
                        start_ops=False)
        sub = _latch_run(text, folder, name)
        t, p0, n0, vring, pin = spice.read_wrdata(sub / "wave.dat", 4)
        vring_5 = float(vring[np.searchsorted(t, T_RING - 5e-9)])
    else:
        state, (th, vh) = latch_held(c, folder, name, band, alters)
        vring_5 = float(np.interp(T_RING - 5e-9, th, vh))
        t_first = min(T_RING + LATCH_FIRST, tstop)
        (t, p0, n0, vring, pin), sub = latch_from(
            c, folder, name, band, alters, state, LATCH_SPLIT, t_first,
            [(0, 0), (T_RING - LATCH_SPLIT, 1)], probes, hand_on=t_first < tstop)
        rel = measure.edges(t, pin, c["vdd"] / 2, True)
        if len(rel) == 1 and t_first < tstop and full_swing_end(
                t, p0, rel[0], CYCLES, float(np.mean(vring[t > rel[0]]))) is None:
            # not yet CYCLES full-swing cycles: the run goes on from where it stopped
            more, _ = latch_from(c, folder, name + "_more", band, alters,
                                 parse_raw(sub / "end.raw"), t_first, tstop, 1, probes)
            t, p0, n0, vring, pin = [np.concatenate([a, b[1:]]) for a, b in
                                     zip((t, p0, n0, vring, pin), more)]
        else:
            tstop = t_first
    if t[-1] < tstop * (1 - 1e-6) - vco.STEP:
        raise vco.BenchError("%s: run stopped at %g s" % (name, t[-1]))
    rel = measure.edges(t, pin, c["vdd"] / 2, True)
    if len(rel) != 1:
        raise vco.BenchError("%s: ring en pin rose %d times" % (name, len(rel)))
    t0 = rel[0]
    # vring is judged at the release's source edge, before the edge moves anything: at the pin's
    # crossing the en edge has already kicked vring through the ring's 32-fin hold devices (12 mV
    # at tt, band 0), which is the release's doing, not the regulator's
    # (doc/notes/wake-standby-op.md)
    if not (T_RING <= t0 < T_RING + 0.2e-9):
        raise vco.BenchError("%s: ring en pin crossed %.4g s, not just after its source edge"
                             % (name, t0))
    k = np.searchsorted(t, T_RING)
    if abs(vring[k] - vring_5) > VRING_SETTLE or abs(vring[k] - VCTRL) > VRING_TOL:
        raise vco.BenchError("%s: vring %.3f V at release (%.3f V 5 ns before): not up"
                             % (name, vring[k], vring_5))
    vr = float(np.mean(vring[t > t0]))
    end = full_swing_end(t, p0, t0, CYCLES, vr)
    return None if end is None else end - t0


# ---- part 2: the lock point

def vmid_of(c, folder):
    """vmid (V) of the vmid block at this corner with preset = 1 and no load: operating point."""
    deck = (vco.header(c, "vmid") + "Vdd vdd 0 {vdd}\n" + drive.ctrl("preset", 1) +
            "Xv vdd 0 preset vmid vmid\n.control\nop\nlet vm = v(vmid)\necho vmid_v = $&vm\n"
            "echo mulvane_run_complete\n.endc\n.end\n")
    return spice.run(deck, Path(folder) / "vmid", "vmid", ["vmid_v"])["vmid_v"]


def lock_point(c, folder, vmid):
    """(band, rule, vctrl, f): the searched band at VMID and the control voltage for 4 GHz."""
    cache = {}

    def f_of_band(b):
        if b not in cache:
            cache[b] = vco.freq(c, folder, vmid, b)[0]
        return cache[b]

    try:
        from model.mulvane import band_search_pick
    except ImportError:
        band_search_pick = None
    if band_search_pick is not None:
        band, rule = band_search_pick(f_of_band, N, f_ref=FREF, w=64)[0], 1
    else:
        # nearest 4 GHz: walk from band 4 toward the target until it is bracketed
        band, rule = 4, 0
        step = 1 if f_of_band(4) < FTARGET else -1
        while 0 <= band + step <= 7:
            if (f_of_band(band + step) - FTARGET) * (f_of_band(band) - FTARGET) <= 0:
                break
            band += step
        band = min(cache, key=lambda b: abs(cache[b] - FTARGET))
    v_a, f_a = vmid, f_of_band(band)
    v_b = vmid + (0.03 if f_a < FTARGET else -0.03)
    f_b = vco.freq(c, folder, v_b, band)[0]
    for _ in range(4):
        v_n = v_b + (FTARGET - f_b) * (v_b - v_a) / (f_b - f_a)
        v_n = min(max(v_n, 0.25), 0.60)
        f_n = vco.freq(c, folder, v_n, band)[0]
        v_a, f_a, v_b, f_b = v_b, f_b, v_n, f_n
        if abs(f_n / FTARGET - 1) < 1e-3:
            break
    if abs(f_b / FTARGET - 1) > 5e-3:
        raise vco.BenchError("no control voltage within 0.5 %% of 4 GHz in band %d (%.4g Hz)"
                             % (band, f_b))
    return band, rule, v_b, f_b, (f_b - f_a) / (v_b - v_a)


def seed_vctrl(c, folder, band, v0, kvco, alters, seed):
    """The control voltage for 4 GHz in BAND with a seed's mismatch (ALTERS on the vco deck):
    Newton steps on the nominal gain KVCO from V0. The loop would lock there before standby."""
    v = v0
    for i in range(4):
        f = vco.freq(c, folder, v, band, alters, name="f_s%d_%d" % (seed, i))[0]
        if abs(f / FTARGET - 1) < 1e-3:
            return v, f
        v = min(max(v + (FTARGET - f) / kvco, 0.25), 0.60)
    raise vco.BenchError("seed %d: no control voltage within 0.1 %% of 4 GHz in band %d "
                         "(%.4g Hz at %.4f V)" % (seed, band, f, v))


# ---- part 2: the wake transient

def wake_waves(band):
    w = W_EDGE
    k = w + VRING_WAIT + BUF_LEAD
    waves = band_waves(band)
    waves.update({"reg_en": [(ctrl_at(w), 1)],
                  "ring_en": [(ctrl_at(k - BUF_LEAD), 1)],
                  "buf_en": [(ctrl_at(k - BUF_LEAD), 1)],
                  "div_run": [(ctrl_at(k), 1)],
                  "pfd_rstb": [(ctrl_at(k), 1)],
                  "cp_en": 0, "preset": 0})
    return waves, k


def wake_case(c, folder, band, vctrl, seed, run_options=OPT_EDGE, name=None):
    """One case of part 2 (SEED 0: nominal) at control voltage VCTRL in BAND, the edge run
    with RUN_OPTIONS (the steps proof runs it at OPT_TOP too): its figures as a dict."""
    name = name or "top_s%d" % seed
    steps, k = wake_waves(band)
    tstop = edge_time(k + 1 + NFB) + 0.6e-9
    t_split = edge_time(k - BUF_LEAD) - 0.5e-9
    alters = top_mismatch(c, seed)[0] if seed else ""
    probes = ("ref", "fb", "div_run", "xpll.dclk", "ring_en", "xpll.vring", "xpll.vctrl",
              "xpll.p0", "xpll.xd2.rstc")
    # the held run (to 0.5 ns before ring_en) in gear from the start, with ref held low: trap
    # stopped in it at fast, and at tt for seed 12 once ref was held (7.5 ns, the regulator
    # waking), and ran again in gear (see OPT_HELD_GEAR); ref reaches only the detector, held in
    # reset until edge k, so its edges in the held run only set the step there
    t, ref, fb, rel, dclk, ren, vring, vc, p0, rstc = two_runs(
        c, folder, name, lambda sh: shifted(steps, sh), t_split, tstop, probes, alters=alters,
        ics={"xpll.vctrl": vctrl, "xpll.xlpf.c1": vctrl}, rshunt=WAKE_RSHUNT,
        steps=WAKE_STEPS, ref_held=True, held_options=(OPT_HELD_GEAR,),
        run_options=run_options)
    half = c["vdd"] / 2
    r_ref = measure.edges(t, ref, half, True)
    t_rel = measure.edges(t, rel, half, True)
    t_ren = measure.edges(t, ren, half, True)
    if len(t_rel) != 1 or len(t_ren) != 1:
        raise vco.BenchError("%s: div_run rose %d times, ring_en %d" % (name, len(t_rel),
                                                                         len(t_ren)))
    t_rel, t_ren = t_rel[0], t_ren[0]
    before = r_ref[r_ref < t_rel]
    after = r_ref[r_ref > t_rel]
    if len(before) == 0 or len(after) == 0 or t_rel - before[-1] > TREF / 4:
        raise vco.BenchError("%s: release not just after a ref edge" % name)
    ref_k, ref_k1 = before[-1], after[0]
    fb_e = measure.edges(t, fb, half, True)
    if np.any(fb_e < t_rel):
        raise vco.BenchError("%s: fb rose before the release" % name)
    if len(fb_e) < NFB + 1:
        raise vco.BenchError("%s: %d fb edges after the release" % (name, len(fb_e)))
    c_rise = measure.edges(t, dclk, half, True)
    c_fall = measure.edges(t, dclk, half, False)
    # the internal release: div2's synchroniser lowers rstc after a falling dclk edge
    t_int = measure.edges(t, rstc, half, False)
    if len(t_int) != 1 or not (t_rel < t_int[0] < t_rel + 2e-9):
        raise vco.BenchError("%s: div2's rstc fell %d times, not once within 2 ns of the "
                             "release" % (name, len(t_int)))
    t_int = t_int[0]
    near = (c_rise > t_rel - 1e-9) & (c_rise < t_int + 1e-9)
    if np.count_nonzero(near) < 4:
        raise vco.BenchError("%s: dclk not running at the release" % name)
    period = float(np.median(np.diff(c_rise[c_rise > t_rel])))
    win = (c_fall > t_rel - 1e-9) & (c_fall < t_int + 1e-9)
    m_rise, m_any = release_margins(t_int, c_rise[near], c_fall[win])
    m_sample = release_margins(t_rel, c_fall[win], c_rise[near])[0]
    counts = fb_counts(t_int, c_rise, fb_e, period)
    i0 = np.searchsorted(t, t_ren)
    return {"offset": fb_e[0] - ref_k1, "m_rise": m_rise, "m_any": m_any,
            "m_sample": m_sample, "int_lag": t_int - t_rel,
            "errors": sum(1 for n in counts if n != N), "counts": counts,
            "lag": t_rel - ref_k, "f": 1 / period, "vring": vring[i0], "vctrl_rel": vc[i0],
            "t_ren": t_ren}


# ---- part 3: standby

# Standby operating point: shunts of 10, 5 and 3.3 GOhm on every node (100 to 300 pA/V). At
# fast (-40 C) the parked PLL has nodes between off devices (in the pump, the detector, the
# dividers) whose leakage conductance is far below what ngspice's operating point needs: with
# 1 TOhm or 100 GOhm shunts gmin stepping, source stepping and the transient op all fail, from
# 10 GOhm on they converge (doc/notes/wake-standby-op.md). The shunts' own current is of the
# order of the leakage there, so each figure is taken at the three shunts and extrapolated on
# a straight line to no shunt (zero conductance); the line's worst misfit must stay under
# FIT_TOL of the figure, else the bench fails.
STANDBY_RSHUNT = (1e10, 5e9, 1e10 / 3)
FIT_TOL = 0.02


def no_shunt(g, y):
    """Intercept at g = 0 of the least-squares line through (G, Y), and the line's worst misfit
    over the points as a fraction of the largest |y|. Fails on fewer than three points."""
    g = np.asarray(g, float)
    y = np.asarray(y, float)
    if len(g) < 3 or len(g) != len(y) or len(set(g.tolist())) < 3:
        raise measure.MeasureError("no-shunt fit needs three distinct shunt values")
    a, b = np.polyfit(g, y, 1)
    scale = float(np.max(np.abs(y)))
    if scale == 0:
        return 0.0, 0.0
    return float(b), float(np.max(np.abs(a * g + b - y)) / scale)


def standby(c, folder, band, vctrl):
    """(supply current A, current out of vctrl A) with the PLL parked: operating point at each
    shunt of STANDBY_RSHUNT, extrapolated to no shunt. Prints each point in a # line."""
    waves = band_waves(band)
    waves.update({n: 0 for n in ("reg_en", "ring_en", "buf_en", "cp_en", "preset", "div_run",
                                 "pfd_rstb")})
    an = ("op\nlet idd = -i(Vdd)\nlet ileak = -i(Vhold)\necho standby_idd = $&idd\n"
          "echo vctrl_leak = $&ileak")
    g, idd, leak = [], [], []
    nodeset = ""
    for k, r in enumerate(STANDBY_RSHUNT):
        extra = ("* vctrl held at the lock point: the source's current is the leakage\n"
                 "Vhold xpll.vctrl 0 %.6f" % vctrl)
        sub = Path(folder) / ("standby_%d" % k)
        got = None
        if nodeset:
            # the next shunts start from the first point's node voltages (.nodeset): at tt
            # each point then took 0.1 s of CPU against 3.3 s by gmin stepping, within 0.06 %
            # of it (doc/notes/wake-cpu.md); should that Newton fail, the point is found anew
            try:
                got = spice.run(top_deck(c, waves, 0, analysis=an, rshunt=r,
                                         extra=extra + "\n" + nodeset),
                                sub, "standby", ["standby_idd", "vctrl_leak"])
            except spice.SpiceError:
                print("# standby at rshunt %.3g Ohm: no operating point from the first one's "
                      "nodes; found anew" % r, flush=True)
                sub = Path(folder) / ("standby_%d_anew" % k)
        if got is None:
            got = spice.run(top_deck(c, waves, 0, rshunt=r, extra=extra,
                                     analysis=an + "\nset filetype=ascii\nwrite op.raw"),
                            sub, "standby", ["standby_idd", "vctrl_leak"])
            if not nodeset:
                state = parse_raw(sub / "op.raw")
                nodeset = ".nodeset " + " ".join(
                    "v(%s)=%.9g" % (n, v) for n, v in sorted(state.items())
                    if n not in ("vdd", "vdrv", "xpll.vctrl") and not n.endswith("_src"))
        g.append(1.0 / r)
        idd.append(got["standby_idd"])
        leak.append(got["vctrl_leak"])
        print("# standby at rshunt %.3g Ohm: supply %.4g nA, vctrl leak %.4g nA"
              % (r, got["standby_idd"] * 1e9, got["vctrl_leak"] * 1e9), flush=True)
    i0, e_i = no_shunt(g, idd)
    l0, e_l = no_shunt(g, leak)
    if max(e_i, e_l) > FIT_TOL:
        raise vco.BenchError("standby figures not on a line in the shunt's conductance (misfit "
                             "%.2g, %.2g of the figure): no extrapolation to no shunt"
                             % (e_i, e_l))
    return i0, l0, max(e_i, e_l)


def worker_count():
    """Simulators at once: MULVANE_WAKE_WORKERS, else WORKERS; fails below 1."""
    text = os.environ.get("MULVANE_WAKE_WORKERS", "").strip()
    try:
        n = int(text) if text else WORKERS
    except ValueError:
        n = 0
    if n < 1:
        raise vco.BenchError("MULVANE_WAKE_WORKERS must be a whole number of at least 1, "
                             "not %r" % text)
    return n


PROOF_BAND = 4            # the steps proof's phase-aligned wake: band 4 at vmid, no search


def steps_proof(c, folder):
    """MULVANE_STEPS=1: the latched-wake case of band 0, nominal (the slowest wake), in the two
    runs (held run at LATCH_HELD_STEP in gear) and as the one run from 0 V at the vco deck's
    step that the two runs replace; then the phase-aligned wake, nominal, in PROOF_BAND at
    vmid (no lock point search), its edge run at OPT_EDGE (new) and at OPT_TOP (old); prints
    each figure of both as steps_ lines."""
    new = case(c, folder, 0, 0)
    old = case(c, folder, 0, 0, one_run=True)
    for tag, tw in (("new", new), ("old", old)):
        if tw is None:
            raise vco.BenchError("steps proof: band 0 latched in the %s run" % tag)
        spice.emit("steps_wake_time_ns_%s" % tag, tw * 1e9)
    spice.emit("steps_latch_held_new_ps", LATCH_HELD_STEP * 1e12)
    spice.emit("steps_latch_held_old_ps", vco.STEP * 1e12)
    vmid = vmid_of(c, folder)
    for tag, opts in (("new", OPT_EDGE), ("old", OPT_TOP)):
        r = wake_case(c, folder, PROOF_BAND, vmid, 0, run_options=opts,
                      name="top_proof_%s" % tag)
        spice.emit("steps_wake_edge_chgtol_%s" % tag,
                   float(opts.split("chgtol=")[1].split()[0]), "%g")
        spice.emit("steps_wake_edge_%s_ps" % tag, TOP_STEP * 1e12)
        spice.emit("steps_wake_offset_ps_%s" % tag, r["offset"] * 1e12)
        spice.emit("steps_wake_release_margin_ps_%s" % tag, r["m_rise"] * 1e12)
        spice.emit("steps_wake_sample_margin_ps_%s" % tag, r["m_sample"] * 1e12)
        spice.emit("steps_wake_count_errors_%s" % tag, r["errors"], "%d")


def main():
    workers = worker_count()
    c = spice.corner()
    folder = c["dir"] / "wake"
    if os.environ.get("MULVANE_STEPS") == "1":
        steps_proof(c, folder / "steps")
        spice.emit_cpu()
        return
    vmid = vmid_of(c, folder)
    band, rule, vctrl, f, kvco = lock_point(c, folder, vmid)
    spice.emit("vmid_v", vmid)
    spice.emit("band", band, "%d")
    spice.emit("band_rule", rule, "%d")
    spice.emit("vctrl_v", vctrl)
    spice.emit("f_vco_ghz", f / 1e9)

    idd, ileak, misfit = standby(c, folder, band, vctrl)
    spice.emit("standby_ua", idd * 1e6)
    spice.emit("standby_fit_pct", misfit * 100)
    spice.emit("vctrl_leak_na", ileak * 1e9)
    spice.emit("droop_10us_mv", ileak * 10e-6 / (C_FILTER * c["cfac"]) * 1e3)

    # the three wake cases (each a seed's control voltage, then its top deck) and the latched
    # wakes are independent decks: WORKERS simulators at once, the long wake cases first
    cases = [(b, 0) for b in range(8)] + [(b, s) for s in SEEDS for b in SEED_BANDS]

    def wake_of(seed):
        v = vctrl
        if seed:
            v, _ = seed_vctrl(c, folder, band, vctrl, kvco, top_mismatch(c, seed)[1], seed)
        r = wake_case(c, folder, band, v, seed)
        r["vctrl_lock"] = v
        print("# seed %d: vctrl %.4f V, offset %.1f ps, margin %.1f / %.1f ps, sample margin "
              "%.1f ps, internal release %.1f ps after div_run, counts %s, f %.4f GHz, "
              "vring %.4f V, vctrl at ring_en %.4f V"
              % (seed, v, r["offset"] * 1e12, r["m_rise"] * 1e12, r["m_any"] * 1e12,
                 r["m_sample"] * 1e12, r["int_lag"] * 1e12, r["counts"], r["f"] / 1e9,
                 r["vring"], r["vctrl_rel"]), flush=True)
        return r

    with ThreadPoolExecutor(workers) as pool:
        wakes = {seed: pool.submit(wake_of, seed) for seed in (0,) + WAKE_SEEDS}
        latch = [pool.submit(case, c, folder, b, s) for b, s in cases]
        res = {seed: f.result() for seed, f in wakes.items()}
        tws = [f.result() for f in latch]
    offs = [r["offset"] for r in res.values()]
    spice.emit("first_fb_offset_ps", res[0]["offset"] * 1e12)
    spice.emit("first_fb_offset_min_ps", min(offs) * 1e12)
    spice.emit("first_fb_offset_max_ps", max(offs) * 1e12)
    spice.emit("fb_offset_spread_ps", (max(offs) - min(offs)) * 1e12)
    spice.emit("release_margin_ps", min(r["m_rise"] for r in res.values()) * 1e12)
    spice.emit("release_margin_any_ps", min(r["m_any"] for r in res.values()) * 1e12)
    spice.emit("sample_margin_ps", min(r["m_sample"] for r in res.values()) * 1e12)
    spice.emit("count_errors", sum(r["errors"] for r in res.values()), "%d")
    spice.emit("wake_cases", len(res), "%d")
    spice.emit("vring_release_mv", max(abs(r["vring"] - r["vctrl_lock"])
                                       for r in res.values()) * 1e3)
    spice.emit("ctrl_lag_ps", res[0]["lag"] * 1e12)
    # part 1: the latched wakes on the regulator-and-ring deck
    latched = sum(1 for tw in tws if tw is None)
    times = [tw for tw in tws if tw is not None]
    spice.emit("latched_cases", latched, "%d")
    spice.emit("cases", len(cases), "%d")
    if not times:
        raise vco.BenchError("no case woke: no wake time")
    spice.emit("time_ns", max(times) * 1e9)

    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("wake bench failed: %s\n" % e)
        sys.exit(1)
