"""Loop bench: the closed loop at N = 16 in the specification's two-run form, and the model on
the same sequence. N comes from $MULVANE_N (12, 14 or 16; 16 when unset): every "4.0 GHz" and
"16" below is then N x 250 MHz and N (bench loop14 runs it at N = 14).

A whole transistor deck that settles a phase step runs 130 ns or more at a 2 ps largest step,
about 50 minutes of CPU a corner; the budget is 30 (design review R18). So, as the
specification's check allows, two runs stand in for it, each at the corner of the bench:

  settling run  the detector, the pump, the filter, vmid and the bias as transistors; the
                oscillator (regulator and ring) and the dividers behavioural, fitted at this
                corner by this bench: vctrl through the regulator's measured pole into a
                controlled oscillator whose f(vctrl) is the band's fitted points (XSPICE d_osc,
                straight lines between and beyond them), counted by a divide-by-16 from the
                dividers' release with the dividers' measured delay. Started as after a wake,
                with a 150 ps step of the reference's phase, and run SETTLE_STOP (320 ns) at a
                SETTLE_STEP (20 ps) largest step with ngspice's own truncation tolerance.
  lock run      every analog block as transistors (analog/mulvane_pll.sp), started in lock:
                vctrl where the whole deck's ring runs at 4.0 GHz (the fits' point moved along
                the line's slope by the frequency that a short run of the same deck measures:
                its dividers, pump and bias load the ring unlike the fits' deck), the ring and
                buffers released on edge 0,
                the dividers and detector on K_LOCK = 1, the pump on K_LOCK+2, and the
                reference's edges from K_LOCK+1 on placed where the first fb edge falls in
                that short run (first_fb_run, up to its first fb edge), moved with the period
                and LOCK_OFFSET (4 ps) earlier, so the first comparison shows fb 4 ps late. Ten reference cycles after the first comparison: the
                count, the correction's sign, the power.

Every analog block of the IP in either run is its transistor subcircuit; what is behavioural
in the settling run is the oscillator and the dividers, nothing between blocks. The controls
that the logic drives are sources through kit inverters (benches/drive.py), each with its
source edge CTL_LAG after the reference pin's rising crossing, as a flip-flop's clock-to-Q.
Steps, all at the bench's corner:

 1. Fits (regulator + ring + buffer decks of benches/vco.py; vmid from a .op of its block):
    the band the logic's search takes at the corner's vmid (band_search_pick over the trial
    bands only, at vco.freq's own step, as the model bench takes it); then two decks at the
    lock run's largest step TSTEP, 10 mV apart, near 4.0 GHz in that band, and the control
    voltage giving 4.0 GHz from the line through them (a third deck when it falls more than
    5 mV outside them). The fits run at the lock run's step because the step moves the
    ring's frequency: 0.17 % between 5 ps and 2 ps at tt (doc/notes/loop-start-frequency.md).
 2. The short first-edge run of the lock run's deck at the fits' point (first_fb_run): the
    reference's place and the whole deck's frequency for the lock run, and the ring's start
    and the buffers' recovery for the model (read from its dclk as the model bench's
    fit_start reads its own deck; one run for both). Beside it, the regulator's pole.
 3. The model's parameters at this corner from this bench's own block runs (plant_params).
 4. The settling run; the model on its sequence.
 5. The lock run, beside the settling run; the model on its sequence.
Each point is found once and passed on. MULVANE_LOOP_WORKERS (3 when unset) sets the simulators
at a time; 1 runs the decks one after another. MULVANE_STEPS=1 runs, instead of the rows, the
proof of the settling run's step (steps_proof: steps_* figures).

Figures (`name = number`), each naming its run:
  band, vctrl_v, kvco_ghz_v      fits: the band the search picks at vmid, the control voltage
                                 of 4.0 GHz in it, Kvco there (the line of step 1)
  vmid_v, start_freq_err_pct     fits: the corner's vmid; the line's frequency at vctrl_v
                                 against 4.0 GHz when a deck was run there, else 0 by
                                 construction of the line (printed as fit_decks_at_v0 = 0)
  ring_start_ps, buf_recover_ps  first fb run: the ring's start and the buffers' recovery
                                 (the model's ring_start_s and buf_recover_s)
  first_err_ps                   settling run: first comparison, fb edge less ref edge K+1
  phase_err_ps                   settling run: worst |fb - ref| over its last ten reference
                                 edges (rows lock_typical, lock)
  phase_mean_ps                  settling run: mean of those ten
  model_err_pct                  settling run against the model: max over the compared edges j
                                 of |e_model(j) - e_run(j)|, as a % of STEP, e(j) = fb - ref at
                                 reference edge K+j (row model_agreement)
  whole_freq_err_ppm, lock_vctrl_v  first fb run: the whole deck's outp frequency at vctrl_v
                                 against 4.0 GHz; the lock run's control voltage
  lock_first_err_ps, lock_err_ps lock run: the first comparison, and the worst |fb - ref| over
                                 its compared edges
  fout_err_ppm                   lock run: mean frequency of outp over its last ten reference
                                 cycles against 4.0 GHz (row lock_count)
  fb_count_ok                    lock run: 1 when every one of those ten cycles holds one fb
                                 rising edge and 16 outp rising edges, else 0
  correction_sign                lock run: +1 when the integrating capacitor's charge per
                                 cycle moves against the phase error (fb late, charge up), -1
                                 when with it, 0 when the errors are too small to tell (a
                                 least-squares slope of the per-cycle change of C1's voltage on
                                 the error, cycles with the pump on)
  power_mw                       lock run: mean supply power of the PLL over its last ten
                                 cycles (the bench's drivers are on their own supply), buffer
                                 and 20 fF loads in (row power)
  model_lock_err_ps              lock run against the model: max |e_model - e_run| (a figure,
                                 no row)
  cosim_*                        at tt, N = 16 only: the cosim bench's figures (benches/cosim.py,
                                 run from this bench's start; rows cosim_lock and
                                 cosim_sequence read cosim_lock_err_ps and cosim_ctl_errors)
  sim_store_runs                 decks read from the store of finished runs (model/simcache.py)
  cpu_s and *_cpu_s              CPU time of the bench and its simulators (the cosim's among
                                 them at tt), and of each run
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would stand in
# for the model package (doc/notes/model-bench-name-clash.md): take it off.
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import measure, spice
from model import mulvane as mm
from benches import drive, vco

FREF = 250e6
TREF = 1 / FREF


def divide_ratio(env=os.environ):
    """N from $MULVANE_N (16 when unset); ValueError for any other than 12, 14 or 16."""
    text = env.get("MULVANE_N", "16").strip()
    if text not in ("12", "14", "16"):
        raise ValueError("MULVANE_N = %r: the divider gives 12, 14 or 16" % text)
    return int(text)


N = divide_ratio()
NSEL = {12: (0, 0), 14: (0, 1), 16: (1, 0)}[N]   # nsel1 nsel0: divide by 6, 7, 8 after the /2
FTARGET = N * FREF
T0 = 0.5e-9                   # source rise of reference edge 0 (= K-4: the ring's release)
K = 4                         # settling run: div_run and pfd_rstb rise at edge K, cp_en at
                              # K+2, the ring and buffers at edge 0 = K-4 (the logic's wake)
K_LOCK = 1                    # lock run: the same with the dividers one edge after the ring
                              # (started in lock, it needs no wake; 12 ns of a 2 ps run saved)
STEP = 150e-12                # settling run: the reference's edges K+1 on come this much earlier
CTL_LAG = 50e-12              # control source edge after the ref pin's rising crossing
DRV_DELAY = 20e-12            # ref source edge start to the ref pin's crossing (two plain
                              # INVx2 into the PFD; measured in each run, printed as ref_drv_ps:
                              # 19.1 / 21.3 / 17.4 ps at tt / slow / fast)
TSTEP = 2e-12                 # lock run and its fits: largest step (doc/notes/loop-timestep.md)
LOCK_CYCLES = 10              # lock run: compared reference cycles after the first comparison
LOCK_OFFSET = 4e-12           # lock run: fb starts this much late, so the correction shows its
                              # sign (a fifth of the lock rows' 20 ps; started exactly in lock,
                              # the errors stay under 0.4 ps at slow: bench's run on d105164)
SETTLE_STOP = 320e-9          # settling run: stop time (the model's step response at slow,
                              # whole run on 560b5ec: 9 ps at 128 ns, falling 40 % in 24 ns; with
                              # the retimed release the first error at tt is 283 ps, and 200 ns
                              # left 18.5 ps: whole run on de63a9d)
SETTLE_STEP = 20e-12          # settling run: largest step, with ngspice's own truncation
SETTLE_XTRTOL = 7             # tolerance (xtrtol: the deck's XSPICE parts would cut trtol to 1,
                              # as in the cosim deck). Against the former 10 ps at trtol 1 the
                              # steps fell from 65697 to 29802 and phase_err_ps moved 9.737 ->
                              # 9.809 at tt (doc/notes/loop-cpu.md); MULVANE_STEPS=1 reruns the
                              # proof (steps_proof)
SETTLE_STEP_OLD = 10e-12      # the proof's old step (at trtol 1)
PROOF_STOP = 120e-9           # the proof's settling decks: the step's whole swing (303 ps at
                              # 20 ns to -26 ps at 100 ns at tt), not the slow tail
OPTIONS = ".option method=trap chgtol=1e-17 itl1=500 rshunt=1e10"
                              # ngspice's default Sparse solver: KLU took 12 % less CPU on the
                              # first fb run at tt, but wrote 'singular matrix' warnings into
                              # every whole-PLL deck's log (design review R39 holds such a line
                              # a fault) and the bench with it took more CPU at tt, not less
                              # (913 against 821 s, doc/notes/loop-cpu.md)
CLOAD = 20e-15                # the link's load on each output
KVCO_GUESS = 10e9             # first step toward 4.0 GHz, Hz/V (the design review's 9 to 11)
FIT_DV = 0.010                # the two decks of the line, V apart
FIT_REACH = 0.005             # a third deck when the 4.0 GHz point lies further out: the
                              # behavioural oscillator's table must reach the lock point
OSC_SPAN = 0.020              # the table runs at least this far either side of the start
FB_EDGE = 15e-12              # behavioural divider: fb's 0-100 % edge
DIG = 1e-14                   # behavioural parts: delay of each gate (XSPICE's default is 1 ns)
GATE_OPEN = 3e-9              # behavioural divider: fb gated off this long after the release,
                              # inside the low half of the first count (2 to 4 ns at 4 GHz)
T_CQ_B = 50e-12               # settling run: the modelled clock-to-Q of the behavioural parts'
                              # releases (the model bench's T_CQ)
CORR_MIN = 1e-12              # correction_sign: errors below this are too small to tell
F_SETTLE = 8e-9               # first fb run: outp's frequency counted from this long after the
                              # ring's release, over F_WINDOW: at slow the ring's frequency
                              # overshoots for about 7 ns after its start (+2000, -500, -800,
                              # -600 ppm in 2 ns windows from 3 ns: the bench's run on b5d841c)
F_WINDOW = 8e-9
FB_MARGIN = 0.6e-9            # a compared reference edge's fb edge lies this far inside the run
LOCK_MARGIN = 0.1e-9          # the lock run's: its last compared edge (K_LOCK + 1 + LOCK_CYCLES)
                              # is its last, and its fb edge lies within the errors (4 ps) after
                              # it; the run stops LOCK_MARGIN + 0.1 ns after that edge's source
                              # (0.5 ns less than FB_MARGIN, 1 % of the run, same compared edges)


class LoopError(RuntimeError):
    """The loop bench could not give a trustworthy figure."""


def simulator_workers(env=os.environ):
    """Simulator runs at a time (one thread each) from $MULVANE_LOOP_WORKERS, 3 when unset:
    the bench's own thread and WORKERS - 1 in its pool; 1 runs the decks one after another.
    LoopError for a value below 1 or not a whole number."""
    text = env.get("MULVANE_LOOP_WORKERS", "3").strip()
    try:
        n = int(text)
    except ValueError:
        n = None
    if n is None or n < 1:
        raise LoopError("MULVANE_LOOP_WORKERS = %r: give the simulator runs at a time as a whole "
                        "number, 1 or more (1 runs the decks one after another)" % text)
    return n


class SerialPool:
    """An executor with no threads: submit() runs the call at once, in the caller's thread,
    and returns its finished future (the call's exception is raised by result(), as a pool's
    would be)."""

    def submit(self, fn, *args, **kwargs):
        from concurrent.futures import Future
        f = Future()
        try:
            f.set_result(fn(*args, **kwargs))
        except Exception as e:
            f.set_exception(e)
        return f

    def shutdown(self, wait=True):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def make_pool(threads):
    """An executor of THREADS threads beside the caller's; with 0, the calls run one after
    another in the caller's thread (SerialPool)."""
    from concurrent.futures import ThreadPoolExecutor
    if threads < 0:
        raise LoopError("a pool of %d threads" % threads)
    return ThreadPoolExecutor(threads) if threads else SerialPool()


# ---------------------------------------------------------------------------------------------
# 1. Fits


def vmid_level(c, folder):
    """The vmid block's output with preset = 1 (.op): the search's control voltage."""
    deck = "\n".join([
        "* Mulvane loop bench: vmid with preset = 1, corner %s" % c["corner"],
        spice.preamble(c).rstrip(), drive.kit_cells().rstrip(),
        "Vdd vdd 0 {vdd}",
        drive.ctrl("preset", 1).rstrip(),
        "Xvmid vdd 0 preset vmid vmid",
        "Cw_vmid vmid 0 {cwire}",
        ".control", "op", "let vmid_v = v(vmid)", "print vmid_v",
        "echo mulvane_run_complete", ".endc", ".end", ""])
    m = spice.run(deck, Path(folder) / "vmid", "vmid_op", ("vmid_v",))
    v = m["vmid_v"]
    if not 0.25 < v < 0.55:
        raise LoopError("vmid out of any sense: %g V" % v)
    return v


def line_point(pts, target=FTARGET):
    """Control voltage of TARGET on the line through the two points of PTS nearest it, and the
    line's slope (Hz/V). PTS: [(v, f), ...] with at least two distinct v."""
    pts = sorted(pts, key=lambda p: abs(p[1] - target))[:2]
    (va, fa), (vb, fb) = pts
    if va == vb or fa == fb:
        raise LoopError("fits: two points with the same control voltage or frequency")
    k = (fb - fa) / (vb - va)
    if k <= 0:
        raise LoopError("fits: frequency falls with vctrl (%.4g Hz/V)" % k)
    return vb + (target - fb) / k, k


def search(c, folder):
    """vmid, and the band the logic's search picks there (vco.freq's own step, as the model
    bench): (vmid, band, trials, {band: f at vmid})."""
    vmid = vmid_level(c, folder)
    f_vmid = {}

    def f_band(b):
        if b not in f_vmid:
            f_vmid[b] = vco.freq(c, folder, vmid, b)[0]
        return f_vmid[b]

    band, trials = mm.band_search_pick(f_band, N, FREF)
    return vmid, band, trials, f_vmid


def line_fits(c, folder, vmid, band, f_vmid, pool):
    """The control voltage of 4.0 GHz in BAND and Kvco there, from decks at TSTEP (module
    text, step 1); two decks at once on POOL."""
    pts = {}

    def name(v):
        return "lock_v%04d_b%d" % (round(v * 1e4), band)

    def run(vs):
        vs = [round(v, 4) for v in vs if round(v, 4) not in pts]
        jobs = [pool.submit(vco.freq, c, folder, v, band, name=name(v), step=TSTEP) for v in vs]
        for v, j in zip(vs, jobs):
            f, vr, _ = j.result()
            pts[v] = (f, vr)

    # the first deck on a 10 GHz/V guess from the search's point, the second 10 mV beside it
    # on the side that the guess's slope puts 4.0 GHz
    v_b = vmid + min(max((FTARGET - f_vmid[band]) / KVCO_GUESS, -0.08), 0.08)
    run([v_b, v_b + FIT_DV])
    v0, k = line_point([(v, f) for v, (f, _) in pts.items()])
    if not min(pts) - FIT_REACH <= v0 <= max(pts) + FIT_REACH:
        run([v0])
        v0, k = line_point([(v, f) for v, (f, _) in pts.items()])
    if not 0.2 < v0 < c["vdd"] - 0.1:
        raise LoopError("band %d: 4.0 GHz at %.4f V, outside the window" % (band, v0))
    v0 = round(v0, 4)
    on = [f for v, (f, _) in pts.items() if v == v0]
    return {"vmid": vmid, "band": band, "f_vmid": dict(f_vmid), "v0": v0,
            "f0": on[0] if on else None, "kvco": k,
            "points": [(v, vr, f) for v, (f, vr) in sorted(pts.items())]}


# ---------------------------------------------------------------------------------------------
# 2. The decks


def ref_rises(n_edges, shift, k=K):
    """Source rise times of the reference's edges 0 .. n_edges-1, edges k+1 on moved by SHIFT."""
    return [T0 + j * TREF + (shift if j >= k + 1 else 0.0) for j in range(n_edges)]


def ctl_time(edge, shift=0.0, k=K):
    """Source edge of a control that the logic changes on reference edge EDGE, whose source
    rise is ref_rises(..., SHIFT, K)'s."""
    return ref_rises(edge + 1, shift, k)[edge] + DRV_DELAY + CTL_LAG


def _drivers(c, band, shift, tstop, k, ring=True, pump=True):
    """Supplies, the reference and every control of the logic, through the bench's drivers:
    the ring and buffers released on edge 0, the dividers and detector on edge k, the pump on
    k+2, the reference's edges k+1 on moved by SHIFT."""
    b2, b1, b0 = (band >> 2) & 1, (band >> 1) & 1, band & 1
    n_edges = int((tstop - T0 - min(shift, 0)) / TREF) + 1
    t_ring, t_rel, t_cp = ctl_time(0), ctl_time(k), ctl_time(k + 2, shift, k)
    out = ["Vdd vdd 0 {vdd}",
           "* bench drivers on their own supply, so power_mw is the PLL's alone",
           "Vdrv vdrv 0 {vdd}",
           "* reference: 250 MHz, its edges from K+1 on moved by %g ps" % (shift * 1e12),
           drive.clock_edges("ref", ref_rises(n_edges, shift, k), TREF / 2 - drive.EDGE,
                             "vdrv").rstrip(),
           drive.ctrl("reg_en", 1, "vdrv").rstrip(),
           drive.ctrl("preset", 0, "vdrv").rstrip(),
           drive.ctrl("pfd_rstb", [(t_rel, 1)], "vdrv").rstrip(),
           drive.ctrl("cp_en", [(t_cp, 1)] if pump else 0, "vdrv").rstrip()]
    if ring:
        out += [drive.ctrl("band2", b2, "vdrv").rstrip(),
                drive.ctrl("band1", b1, "vdrv").rstrip(),
                drive.ctrl("band0", b0, "vdrv").rstrip(),
                drive.ctrl("nsel1", NSEL[0], "vdrv").rstrip(),
                drive.ctrl("nsel0", NSEL[1], "vdrv").rstrip(),
                "* ring and buffers at edge 0, dividers at edge %d" % k,
                drive.ctrl("ring_en", [(t_ring, 1)], "vdrv").rstrip(),
                drive.ctrl("buf_en", [(t_ring, 1)], "vdrv").rstrip(),
                drive.ctrl("div_run", [(t_rel, 1)], "vdrv").rstrip()]
    return out


LOCK_VECTORS = "v(ref) v(fb) v(outp) i(Vdd) v(xpll.xlpf.c1) v(ref_src) v(ring_en)"


def lock_deck(c, band, v0, tstop, shift, k=K_LOCK, out="lock.data", pump=True,
              vectors=LOCK_VECTORS):
    """The whole-PLL deck, every block as transistors, the reference's edges k+1 on moved by
    SHIFT (module text, the lock run); VECTORS written to OUT."""
    root = Path.cwd()
    lines = ["* Mulvane loop bench, lock run (every block as transistors), corner %s" % c["corner"],
             spice.preamble(c).rstrip(),
             ".include %s" % (root / "analog/mulvane_pll.sp"),
             drive.kit_cells().rstrip(),
             drive.PLAIN_INV.rstrip()]
    lines += _drivers(c, band, shift, tstop, k, pump=pump)
    lines += ["Xpll vdd 0 ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset"
              " div_run pfd_rstb outp outn fb lup ldn outq outqn mulvane_pll",
              "Cl_outp outp 0 %g" % CLOAD,
              "Cl_outn outn 0 %g" % CLOAD,
              "Cl_outq outq 0 %g" % CLOAD,
              "Cl_outqn outqn 0 %g" % CLOAD,
              "* control voltage held on the filter's capacitors, as in standby",
              ".ic v(xpll.vctrl)=%.6f v(xpll.xlpf.c1)=%.6f" % (v0, v0),
              "* rshunt: 100 pA/V on each node, so that the dynamic nodes of the held dividers have",
              "* an operating point (the OSDI devices add no gmin); 40 pA at vctrl, against 40 uA.",
              "* chgtol, itl1: doc/notes/loop-timestep.md",
              OPTIONS]
    lines += _run(TSTEP, tstop, out, vectors)
    return "\n".join(lines)


def _run(step, tstop, out, vectors):
    """The deck's control block: a transient at the largest step STEP to TSTOP, VECTORS to OUT."""
    return [".control",
            "tran %g %g 0 %g" % (step, tstop, step),
            "wrdata %s %s" % (out, vectors),
            "echo mulvane_run_complete",
            ".endc",
            ".end", ""]


def first_fb_run(c, folder, band, v0, k=K_LOCK):
    """The lock run's deck with the reference unmoved and the pump off, past its first fb edge.

    Returns (first, f_whole, t_run, start): the first fb edge less the reference pin's edge k+1
    (s), the whole deck's outp frequency at V0 (Hz, over F_WINDOW from F_SETTLE after ring_en's
    pin: the ring settled after its start), the time from ring_en's pin to that first fb edge
    (s), and (ring_start_s, buf_recover_s): the ring's start and the buffers' recovery from the
    same run's dclk, ring and buffers released together at V0 and TSTEP (the model bench's
    start_from_edges, as its fit_start reads its own deck: the model's parameters; this run
    stands for that deck, which held the same blocks with a 2 fF stand-in for div2)."""
    tstop = max(T0 + (k + 1) * TREF + 0.6e-9, ctl_time(0) + F_SETTLE + F_WINDOW + 0.1e-9)
    sub = Path(folder) / "lock_first"
    # the pump stays off: its first correction would move the ring inside the counted window
    spice.run(lock_deck(c, band, v0, tstop, 0.0, k, out="first.data", pump=False,
                        vectors=LOCK_VECTORS + " v(xpll.dclk)"), sub, "first")
    t, vref, vfb, vout, _, _, _, ren, dclk = spice.read_wrdata(sub / "first.data", 8)
    if t[-1] < tstop * 0.999:
        raise LoopError("first fb run stopped at %.4g s of %.4g s" % (t[-1], tstop))
    half = c["vdd"] / 2
    r = measure.edges(t, vref, half)
    f = measure.edges(t, vfb, half)
    f = f[f > ctl_time(k)]
    en = measure.edges(t, ren, half)
    if len(r) < k + 2 or len(f) < 1 or len(en) != 1:
        raise LoopError("first fb run: %d ref, %d fb and %d ring_en edges"
                        % (len(r), len(f), len(en)))
    if abs(f[0] - r[k + 1]) > TREF / 2:
        raise LoopError("first fb run: fb %.4g s from ref edge %d" % (f[0] - r[k + 1], k + 1))
    o = measure.edges(t, vout, half)
    o = o[(o > en[0] + F_SETTLE) & (o < en[0] + F_SETTLE + F_WINDOW)]
    if len(o) < 12:
        raise LoopError("first fb run: %d outp edges after the ring's start" % len(o))
    from benches import model as mb
    start, recover, _ = mb.start_from_edges(en[0], measure.edges(t, dclk, half))
    return (float(f[0] - r[k + 1]), (len(o) - 1) / (o[-1] - o[0]), float(f[0] - en[0]),
            (start, recover))


def osc_table(points, v0=None, span=OSC_SPAN):
    """d_osc's control and frequency arrays from the fits' points [(vctrl, vring, f), ...].

    With V0, the table is carried on along its end segments (their measured slopes) to reach
    V0 +- SPAN, so that the deck's oscillator and the bench's own interpolation (first_fb's f0)
    read the same line at the start and while vctrl settles, instead of each doing its own
    thing past the last point."""
    pts = sorted((v, f) for v, _, f in points)
    if len(pts) < 2 or any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(pts, pts[1:])):
        raise LoopError("behavioural oscillator: need two or more points rising in v and f")
    if v0 is not None:
        (va, fa), (vb, fb) = pts[0], pts[1]
        if v0 - span < va:
            v = v0 - span
            pts.insert(0, (v, fa + (v - va) * (fb - fa) / (vb - va)))
        (va, fa), (vb, fb) = pts[-2], pts[-1]
        if v0 + span > vb:
            v = v0 + span
            pts.append((v, fb + (v - vb) * (fb - fa) / (vb - va)))
        if pts[0][1] <= 0:
            raise LoopError("behavioural oscillator: the table's line falls to %.4g Hz"
                            % pts[0][1])
    return [v for v, _ in pts], [f for _, f in pts]


def first_fb(params, f0, t_cq=T_CQ_B, k=K, drv=DRV_DELAY):
    """The time of the ring edge that makes the first fb edge, as the Plant counts it
    (model/mulvane.py), with the ring released on edge 0 and the dividers on edge k, each
    control T_CQ after the ref pin (the ref source's edge plus DRV): the ring's edges at t_go +
    n / f0 from its first one, the dividers counting those after their release (and after the
    buffers' recovery; a release in dclk's low half, phase fraction 1/2 to 1, counts from one
    edge later: the retimed release of analog/div2.sp), fb on the N-th (the dividers' delay
    comes after it)."""
    t_go = T0 + drv + t_cq + params["ring_start_s"]
    t_div = T0 + k * TREF + drv + t_cq
    t_ok = T0 + drv + t_cq + params["buf_recover_s"]
    phase = (max(t_div, t_ok) - t_go) * f0
    n1 = math.floor(phase) + 1
    if t_div >= t_ok and phase % 1.0 >= 0.5:
        n1 += 1                    # released in dclk's low half: retimed a period later
    return t_go + (n1 + N - 1) / f0


def settle_deck(c, band, v0, points, params, tstop, out="settle.data", step=SETTLE_STEP,
                xtrtol=SETTLE_XTRTOL):
    """Detector, pump, filter, vmid and bias as transistors; the oscillator and the dividers
    behavioural (module text, the settling run), placed by the Plant's parameters PARAMS as the
    model places them (t_cq = T_CQ_B from the ref pin's nominal time). A largest step STEP, and
    ngspice's truncation tolerance XTRTOL (None: the 1 that ngspice sets for a deck with XSPICE
    parts).

    The behavioural oscillator runs at f(vctrl) / N: a 4 GHz one would put a breakpoint at
    every ring edge and hold the run's step near 2 ps. Its phase is set so that its first
    rising edge after the gate opens is the first fb edge that the dividers make after their
    release (first_fb), and fb follows it by the dividers' measured delay; the gate opens half
    an fb period before that edge, while fb is low."""
    vv, ff = osc_table(points, v0)
    f0 = float(np.interp(v0, vv, ff))
    t_fbm = first_fb(params, f0)
    phase0 = (0.5 - f0 / N * t_fbm) % 1.0                        # d_osc rises at phase n + 1/2
    t_gate = t_fbm - N / f0 / 4
    tau = 1 / (2 * math.pi * params["f_reg_hz"])
    d_fb = params["div_delay_s"] - FB_EDGE / 2 - DIG
    if d_fb <= 0:
        raise LoopError("behavioural divider: delay %.3g s leaves no room for fb's edge"
                        % params["div_delay_s"])
    vdd = c["vdd"]
    arr = lambda xs: " ".join("%.9g" % x for x in xs)
    lines = ["* Mulvane loop bench, settling run (oscillator and dividers behavioural), corner %s"
             % c["corner"],
             spice.preamble(c).rstrip(),
             drive.kit_cells().rstrip(),
             drive.PLAIN_INV.rstrip()]
    lines += _drivers(c, band, -STEP, tstop, K, ring=False)
    lines += [
        "* the IP's detector, pump, filter, vmid and bias, wired as in analog/mulvane_pll.sp",
        "Xbias vdd 0 reg_en ib_cp ib_reg bias",
        "Xvmid vdd 0 preset vmid vmid",
        "Xpfd vdd 0 ref fb pfd_rstb up upb dn dnb lup ldn pfd",
        "Xcp vdd 0 up upb dn dnb cp_en ib_cp vctrl cp",
        "Xlpf vdd 0 vctrl preset vmid lpf",
        "* the regulator's bias output, whose block is behavioural here: a wire's load",
        "Cw_ib_reg ib_reg 0 {cwire}",
    ] + ["Cw_%s %s 0 {cwire}" % (n, n) for n in ("ib_cp", "vmid", "up", "upb", "dn", "dnb", "vctrl")] + [
        "* behavioural oscillator and dividers, band %d: vctrl through the regulator's pole"
        % band,
        "* (%.4g MHz) into f(vctrl) / %d of the band's fits at this corner (straight lines"
        % (params["f_reg_hz"] / 1e6, N),
        "* between and beyond them); fb %.4g ps after each rising edge (the dividers' delay)"
        % (params["div_delay_s"] * 1e12),
        "Ebo_in bo_in 0 vctrl 0 1",
        "Rbo bo_in bo_v 1k",
        "Cbo bo_v 0 %.6g" % (tau / 1e3),
        "abo_osc bo_v bo_div mv_osc",
        ".model mv_osc d_osc(cntl_array=[%s] freq_array=[%s] duty_cycle=0.5 init_phase=%.9g"
        " rise_delay=%g fall_delay=%g)" % (arr(vv), arr([f / N for f in ff]), phase0 * 360,
                                           DIG, DIG),
        "* fb held low until %.6g s, half an fb period before the first fb edge" % t_gate,
        "Vbo_open bo_open_a 0 PWL(0 0 %.12g 0 %.12g %g)" % (t_gate - 1e-13, t_gate, vdd),
        "abo_adc [bo_open_a] [bo_open] mv_adc",
        ".model mv_adc adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)"
        % (0.3 * vdd, 0.7 * vdd, DIG, DIG),
        "* the dividers' delay in the gate (d_osc's own output delays do not move its edges)",
        "abo_fb [bo_div bo_open] bo_fb mv_and",
        ".model mv_and d_and(rise_delay=%.6g fall_delay=%.6g)" % (d_fb, d_fb),
        "abo_dac [bo_fb] [fb] mv_dac",
        ".model mv_dac dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g)"
        % (vdd, vdd / 2, FB_EDGE, FB_EDGE),
        "Cw_fb fb 0 {cwire}",
        ".ic v(vctrl)=%.6f v(xlpf.c1)=%.6f v(bo_v)=%.6f" % (v0, v0, v0),
        OPTIONS]
    run = _run(step, tstop, out, "v(ref) v(fb) v(vctrl) v(ref_src) v(pfd_rstb) v(xlpf.c1)")
    if xtrtol is not None:
        run.insert(1, "set xtrtol=%g" % xtrtol)
    lines += run
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# 3. Measures


def _ref_and_fb(c, t, vref, vsrc, vfb, tstop, k, margin=FB_MARGIN):
    """Reference pin edges K+1 on (each with its fb edge inside the run: MARGIN before its end),
    the driver's delay, all ref pin edges, and the per-edge errors fb - ref."""
    if t[-1] < tstop * 0.999:
        raise LoopError("run stopped at %.4g s of %.4g s" % (t[-1], tstop))
    half = c["vdd"] / 2
    r_all = measure.edges(t, vref, half)
    s_all = measure.edges(t, vsrc, half)
    if len(s_all) < k + 2 or len(r_all) < k + 2:
        raise LoopError("reference: %d pin edges" % len(r_all))
    # the source's edge starts EDGE/2 before its own mid-rail crossing
    drv = float(np.median(r_all[:len(s_all)] - s_all[:len(r_all)])) + drive.EDGE / 2
    f_e = measure.edges(t, vfb, half)
    f_e = f_e[f_e > ctl_time(k)]
    r_e = r_all[k + 1:]
    r_e = r_e[r_e < t[-1] - margin]
    if len(f_e) < 1:
        raise LoopError("no fb edge after the dividers' release")
    err = measure.phase_errors(r_e, f_e)
    return r_e[:len(err)], err, drv, r_all, f_e


def analyse_settle(c, folder, tstop=SETTLE_STOP, out="settle.data"):
    t, vref, vfb, vctrl, vsrc, vrst, vc1 = spice.read_wrdata(Path(folder) / out, 6)
    r_e, err, drv, r_all, _ = _ref_and_fb(c, t, vref, vsrc, vfb, tstop, K)
    if len(err) < 20:
        raise LoopError("settling run: only %d compared cycles" % len(err))
    rst = measure.edges(t, vrst, c["vdd"] / 2)
    if len(rst) != 1:
        raise LoopError("settling run: pfd_rstb pin rose %d times" % len(rst))
    return {"t_ref": r_e, "err": err, "vctrl": np.interp(r_e, t, vctrl), "drv": drv,
            "t_cq": float(rst[0] - r_all[K]), "last": err[-10:]}


def correction_sign(err, dv, min_err=CORR_MIN):
    """+1 when the per-cycle change DV of the integrating capacitor moves with the error ERR
    (fb late, err > 0: charge up), -1 against it, 0 when every |err| < MIN_ERR or the slope is
    zero. Least-squares slope of DV on ERR."""
    err = np.asarray(err, float)
    dv = np.asarray(dv, float)
    if len(err) != len(dv) or len(err) < 2:
        raise LoopError("correction sign: %d errors and %d changes" % (len(err), len(dv)))
    if np.max(np.abs(err)) < min_err:
        return 0
    slope = float(np.dot(err, dv) / np.dot(err, err))
    return int(np.sign(slope))


def analyse_lock(c, folder, tstop, k=K_LOCK, out="lock.data"):
    t, vref, vfb, vout, idd, vc1, vsrc, ren = spice.read_wrdata(Path(folder) / out, 7)
    r_e, err, drv, r_all, f_e = _ref_and_fb(c, t, vref, vsrc, vfb, tstop, k, LOCK_MARGIN)
    if len(err) < LOCK_CYCLES + 1:
        raise LoopError("lock run: only %d compared cycles" % len(err))
    half = c["vdd"] / 2
    en_e = measure.edges(t, ren, half)
    if len(en_e) != 1:
        raise LoopError("ring_en pin rose %d times" % len(en_e))
    t_cq = float(en_e[0] - r_all[0])
    t_from, t_to = r_e[-LOCK_CYCLES - 1], r_e[-1]
    o_all = measure.edges(t, vout, half)
    o_e = o_all[(o_all >= t_from) & (o_all <= t_to)]
    if len(o_e) < 100:
        raise LoopError("output: %d edges over the last ten reference cycles" % len(o_e))
    fout = (len(o_e) - 1) / (o_e[-1] - o_e[0])
    # the count: one fb edge and N outp edges in each of the ten cycles
    ok = 1
    for a, b in zip(r_e[-LOCK_CYCLES - 1:-1], r_e[-LOCK_CYCLES:]):
        n_fb = np.count_nonzero((f_e >= a - TREF / 2) & (f_e < b - TREF / 2))
        n_out = np.count_nonzero((o_all >= a) & (o_all < b))
        ok &= int(n_fb == 1 and n_out == N)
    sel = (t >= t_from) & (t <= t_to)
    p = -np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * c["vdd"]
    # correction: C1's voltage at each reference edge; its change over the cycle that the
    # comparison at that edge opens, for the comparisons with the pump on (edges k+2 on)
    v1 = np.interp(r_e, t, vc1)
    pumped = r_e >= r_all[k + 2] - TREF / 4
    idx = np.nonzero(pumped[:-1])[0]
    sign = correction_sign(err[idx], v1[idx + 1] - v1[idx])
    return {"t_ref": r_e, "err": err, "drv": drv, "t_cq": t_cq, "fout": fout, "power": p,
            "count_ok": ok, "sign": sign, "vc1": v1}


# ---------------------------------------------------------------------------------------------
# 4. The model on the same sequences


PRE_CYCLES = 8                # Plant cycles with reg_en high before edge 0 (its vring settles;
                              # the deck starts with vring settled in its operating point)
R_PRESET_UNUSED = 1e3         # preset is low through the run: r_preset_ohm is not used


def pump_fits(c):
    """The pump's Icp(v_ctrl) up and down and the detector's delays and reset overlap, as the
    model bench's fit_pump takes them (less the standby leak, which no run here reads): the
    servo's trim found once for both ramps, the ramps at the model bench's 1 ns largest step
    (again at the pump bench's 0.2 ns when fewer than 5 bins hold 3 samples), three cycles of
    each of the detector's cases (doc/notes/model-cpu.md, and the loop's note)."""
    from benches import model as mb
    from benches import pump
    trim = pump.trim_at(c, pump.V_LOCK)
    bu, iu = mb.ramp(c, +1, trim)
    bd, idn = mb.ramp(c, -1, trim)
    ok = ~np.isnan(iu) & ~np.isnan(idn)
    if np.count_nonzero(ok) < 5:
        bu, iu = mb.ramp(c, +1, trim, maxstep=mb.RAMP_STEP_FINE)
        bd, idn = mb.ramp(c, -1, trim, maxstep=mb.RAMP_STEP_FINE)
        ok = ~np.isnan(iu) & ~np.isnan(idn)
    if np.count_nonzero(ok) < 5:
        raise LoopError("pump ramps cover fewer than 5 bins in both directions")
    tau_w, t_pfd, overlap = mb.pfd_lock_timing(c, cycles=mb.PFD_CYCLES,
                                               lock_cycles=mb.PFD_LOCK_CYCLES)
    if overlap is None:
        raise LoopError("no overlapping up/dn pulses in the detector's cycles in phase")
    return {"icp_v": [float(x) for x in bu[ok]], "icp_up_a": [float(x) for x in iu[ok]],
            "icp_dn_a": [float(x) for x in idn[ok]], "i_leak_a": 0.0,
            "tau_w_s": tau_w, "t_pfd_s": t_pfd, "t_rst_s": float(overlap)}


def reg_pole(c, folder, v0, band):
    """The regulator's -3 dB pole with the ring running at V0: the model bench's shortened tone
    run at its largest step (reg_tone_run: REG_SHORT at REG_STEP, 10 ps)."""
    from benches import model as mb
    return mb.reg_tone_run(c, folder, v0, band)["bw"]


def plant_params(c, fit, pm, f_reg, start, d_div):
    """The Plant's parameters at this corner, for the band in use, from this bench's own runs.

    Ring curve: the fits' points in the band (vctrl, vring, f) at TSTEP, in v_ring = v_ctrl +
    the mean regulator offset, as the model bench writes it. Through the model bench's fit
    functions, at this corner: the ring's start and the buffers' recovery at the start's
    control voltage (START: first_fb_run's, from the whole deck at TSTEP, read as fit_start
    reads its deck), the pump (pump_fits), the regulator's pole at the
    start's control voltage (reg_pole), the dividers' delay (fit_divider), the filter's values
    from the netlist. Not fitted, because the runs do not use them: the standby leakage (0: the
    pump is never parked during the runs), the regulator's wake (reg_en is high throughout),
    the preset's source resistance (preset is low throughout). t_cq_s is set per run (T_CQ_B,
    or the lock run's measured ref-pin-to-control-pin delay).
    """
    from benches import model as mb
    band, v0 = fit["band"], fit["v0"]
    pts = fit["points"]
    reg_off = float(np.mean([vr - v for v, vr, _ in pts]))
    rc = {str(band): {"vring": [v + reg_off for v, _, _ in pts], "f": [f for _, _, f in pts]}}
    p = mb._params(c, fit["vmid"], R_PRESET_UNUSED, reg_off, rc, pm, f_reg, None, start, d_div)
    p["init_vctrl_v"] = v0
    p["ring_start_spread_s"] = 0.0
    return p


def model_run(params, band, n_edges, shift, k=K):
    """The Plant through the decks' sequence: (ref edge times, fb edge times), edge 0 at 0 s.

    PRE_CYCLES cycles with only reg_en high, then as the decks: ring_en = buf_en = 1 from edge
    0, div_run = pfd_rstb = 1 from edge k, cp_en = 1 from k+2, preset 0, band held, and every
    ref edge from k+1 on moved by SHIFT (ref_shift_s).
    """
    pl = mm.Plant(params, seed=0)
    ref, fb = [], []
    base = {"band": band, "nsel": mm.NSEL_N.index(N), "reg_en": 1, "preset": 0, "icp": 4}
    for j in range(-PRE_CYCLES, n_edges):
        ctl = dict(base, ring_en=int(j >= 0), buf_en=int(j >= 0),
                   div_run=int(j >= k), pfd_rstb=int(j >= k), cp_en=int(j >= k + 2))
        t_j = pl.t
        if j >= 0:
            ref.append(t_j)
        out = pl.cycle(ctl, ref_shift_s=shift if j + 1 >= k + 1 else 0.0)
        fb += [t_j + x for x in out["fb"]]
    t0 = PRE_CYCLES * pl.tref
    return np.array(ref) - t0, np.array(fb) - t0


def model_errors(params, band, n_cmp, shift, k=K):
    """e_model(j), j = k+1 .. k+n_cmp: fb minus ref at each edge, paired as the decks' are."""
    ref, fb = model_run(params, band, k + 1 + n_cmp + 2, shift, k)
    return measure.phase_errors(ref[k + 1:k + 1 + n_cmp], fb[fb > k * TREF])


def agreement_pct(e_model, e_tr, step=STEP):
    """model_err_pct: max over the compared edges of |e_model - e_run|, in % of STEP.

    Both sequences start at ref edge K+1; they must hold the same number of edges."""
    e_model = np.asarray(e_model, float)
    e_tr = np.asarray(e_tr, float)
    if len(e_model) != len(e_tr) or len(e_tr) < 1:
        raise LoopError("model and run: %d and %d compared edges" % (len(e_model), len(e_tr)))
    if not np.all(np.isfinite(e_model)) or not np.all(np.isfinite(e_tr)):
        raise LoopError("model or run errors not finite")
    return float(np.max(np.abs(e_model - e_tr)) / abs(step) * 100)


def steps_proof(c, folder, pool):
    """MULVANE_STEPS=1: the settling deck at this corner at the bench's step and truncation
    tolerance (SETTLE_STEP, SETTLE_XTRTOL) and at the former ones (SETTLE_STEP_OLD, trtol 1),
    each PROOF_STOP long, from the bench's own fits (search, line, the regulator's pole, the
    dividers' delay, and the ring's start from the model bench's fit_start at TSTEP, 0.5 ps
    from the first fb run's at tt); prints steps_* figures, no row's."""
    from benches import model as mb
    j_div = pool.submit(mb.fit_divider, c, N)
    vmid, band, _, f_vmid = search(c, folder)
    fit = line_fits(c, folder, vmid, band, f_vmid, pool)
    v0 = fit["v0"]
    j_start = pool.submit(mb.fit_start, c, folder, v0, band, step=TSTEP)
    f_reg = reg_pole(c, folder, v0, band)
    start, recover, _ = j_start.result()
    params = plant_params(c, fit, None, f_reg, (start, recover), j_div.result()[0])
    spice.emit("steps_band", band)
    spice.emit("steps_vctrl_v", v0)
    out = {}
    for key, step, xtrtol in (("new", SETTLE_STEP, SETTLE_XTRTOL), ("old", SETTLE_STEP_OLD, None)):
        sub = Path(folder) / ("steps_settle_" + key)
        cpu = spice.cpu_seconds()
        spice.run(settle_deck(c, band, v0, fit["points"], params, PROOF_STOP, step=step,
                              xtrtol=xtrtol), sub, "settle")
        cpu = spice.cpu_seconds() - cpu
        out[key] = analyse_settle(c, sub, PROOF_STOP)
        e = out[key]
        spice.emit("steps_settle_%s_ps" % key, step * 1e12)
        spice.emit("steps_settle_trtol_%s" % key, xtrtol or 1)
        spice.emit("steps_first_err_ps_%s" % key, e["err"][0] * 1e12)
        spice.emit("steps_phase_err_ps_%s" % key, np.max(np.abs(e["last"])) * 1e12)
        spice.emit("steps_phase_mean_ps_%s" % key, np.mean(e["last"]) * 1e12)
        spice.emit("steps_settle_cpu_s_%s" % key, cpu, "%.1f")
    n = min(len(out["new"]["err"]), len(out["old"]["err"]))
    spice.emit("steps_err_diff_ps",
               np.max(np.abs(out["new"]["err"][:n] - out["old"]["err"][:n])) * 1e12)
    spice.emit_cpu()


# The loop with the RTL in the run (benches/cosim.py: one whole-PLL run of 45 reference cycles,
# the CI's longest) runs at this bench's start at tt, N = 16, beside the bench's own decks: a
# bench of its own started behind every other bench's runs, and that run, alone at the end,
# set the whole sign-off run's length (datasheet, "CI budget"). Its figures are printed here
# with "cosim_" before each name (rows cosim_lock, cosim_sequence); the decks it shares with
# this bench's fits (the search, the line) are simulated once (model/simcache.py).
COSIM_CORNER = "tt"
COSIM_DIR = "cosim_bench"
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def start_cosim(c):
    """The cosim bench as a process of its own in FOLDER/cosim_bench, or None (not this corner
    or N)."""
    if c["corner"] != COSIM_CORNER or N != 16:
        return None
    sub = Path(c["dir"]) / COSIM_DIR
    sub.mkdir(parents=True, exist_ok=True)
    out = open(sub / "cosim.out", "w")
    env = dict(os.environ, SIGNOFF_DIR=str(sub))
    env.pop("MULVANE_N", None)
    root = Path(__file__).resolve().parent.parent
    return subprocess.Popen([sys.executable, "-m", "benches.cosim"], cwd=root, env=env,
                            stdout=out, stderr=subprocess.STDOUT), out, sub


def finish_cosim(job):
    """Wait for the cosim's process; print its figures as cosim_NAME. LoopError when it fails
    or prints no figure."""
    proc, out, sub = job
    rc = proc.wait()
    out.close()
    text = (sub / "cosim.out").read_text(errors="replace")
    if rc != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise LoopError("the cosim run failed (exit %d): %s" % (rc, tail))
    found = 0
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            print("cosim_%s = %s" % (m.group(1), m.group(2)), flush=True)
            found += 1
        elif line.startswith("#"):
            print("# cosim: " + line.lstrip("# "), flush=True)
    if not found:
        raise LoopError("the cosim run printed no figure (%s)" % (sub / "cosim.out"))


def main():
    from benches import model as mb
    workers = simulator_workers()
    c = spice.corner()
    folder = c["dir"]
    if os.environ.get("MULVANE_STEPS", "").strip() == "1":
        with make_pool(workers - 1) as pool:
            steps_proof(c, folder, pool)
        return
    cosim_job = start_cosim(c)
    try:
        _main(c, folder, workers, mb)
    except BaseException:
        if cosim_job is not None:
            cosim_job[0].kill()
        raise
    if cosim_job is not None:
        finish_cosim(cosim_job)
    spice.emit_cpu()


def _main(c, folder, workers, mb):
    with make_pool(workers - 1) as pool:
        # the runs that need no control voltage, beside the search
        j_div = pool.submit(mb.fit_divider, c, N)
        j_pump = pool.submit(pump_fits, c)
        vmid, band, trials, f_vmid = search(c, folder)
        fit = line_fits(c, folder, vmid, band, f_vmid, pool)
        v0 = fit["v0"]
        spice.emit("vmid_v", vmid)
        spice.emit("band", band)
        spice.emit("vctrl_v", v0)
        spice.emit("kvco_ghz_v", fit["kvco"] / 1e9)
        spice.emit("fit_decks_at_v0", int(fit["f0"] is not None))
        spice.emit("start_freq_err_pct",
                   0.0 if fit["f0"] is None else (fit["f0"] / FTARGET - 1) * 100)
        # the lock run, started in lock: the same deck up to its first fb edge gives the
        # reference's place from edge k+1 on (before that edge the reference's phase moves
        # nothing: the pump is off and the dividers count the ring), and the ring's start and
        # the buffers' recovery that the model and the settling run take
        j_first = pool.submit(first_fb_run, c, folder, band, v0)   # the lock run waits on it
        f_reg = reg_pole(c, folder, v0, band)
        d_div, _ = j_div.result()
        # the whole deck's ring need not run at the fits' frequency (its dividers, pump and
        # bias load it otherwise): the lock run takes vctrl from the line's slope and the whole
        # deck's own frequency, and its first fb edge moves with the period
        first, f_whole, t_run, (start, recover) = j_first.result()
        v_lock = round(v0 + (FTARGET - f_whole) / fit["kvco"], 5)
        shift = first + t_run * (f_whole / FTARGET - 1) - LOCK_OFFSET
        tstop = T0 + (K_LOCK + 1 + LOCK_CYCLES) * TREF + shift + LOCK_MARGIN + 0.1e-9
        params = plant_params(c, fit, j_pump.result(), f_reg, (start, recover), d_div)
        spice.emit("ring_start_ps", start * 1e12)
        spice.emit("buf_recover_ps", recover * 1e12)
        spice.emit("fits_cpu_s", spice.cpu_seconds(), "%.1f")
        # the lock run beside the settling run (with one worker SerialPool runs it here, before
        # the settling run)
        lock_dir = Path(folder) / "lock"
        j_lock = pool.submit(spice.run, lock_deck(c, band, v_lock, tstop, shift), lock_dir,
                             "lock")

        # settling run
        spice.run(settle_deck(c, band, v0, fit["points"], params, SETTLE_STOP),
                  Path(folder) / "settle", "settle")
        s = analyse_settle(c, Path(folder) / "settle")
        spice.emit("ref_drv_ps", s["drv"] * 1e12)
        spice.emit("first_err_ps", s["err"][0] * 1e12)
        spice.emit("phase_err_ps", np.max(np.abs(s["last"])) * 1e12)
        spice.emit("phase_mean_ps", np.mean(s["last"]) * 1e12)
        # the model with the settling run's releases: T_CQ_B after the source's nominal pin time
        ps = dict(params, t_cq_s=T_CQ_B + DRV_DELAY - s["drv"])
        e_ms = model_errors(ps, band, len(s["err"]), -STEP)
        np.savetxt(Path(folder) / "phase_err.csv",
                   np.column_stack([s["t_ref"], s["err"], s["vctrl"], e_ms]), delimiter=",",
                   header="settling run: t_ref_s,phase_err_s (fb lags positive),vctrl_v,"
                          "model_err_s")
        spice.emit("model_first_err_ps", e_ms[0] * 1e12)
        spice.emit("model_err_pct", agreement_pct(e_ms, s["err"]))

        j_lock.result()
    a = analyse_lock(c, lock_dir, tstop)
    spice.emit("whole_freq_err_ppm", (f_whole / FTARGET - 1) * 1e6)
    spice.emit("lock_vctrl_v", v_lock)
    spice.emit("lock_shift_ps", shift * 1e12)
    spice.emit("ctl_delay_ps", a["t_cq"] * 1e12)
    spice.emit("lock_first_err_ps", a["err"][0] * 1e12)
    spice.emit("lock_err_ps", np.max(np.abs(a["err"])) * 1e12)
    spice.emit("fout_err_ppm", (a["fout"] / FTARGET - 1) * 1e6)
    spice.emit("fb_count_ok", a["count_ok"])
    spice.emit("correction_sign", a["sign"])
    spice.emit("power_mw", a["power"] * 1e3)
    # the model at the lock run's control voltage
    pt = dict(params, t_cq_s=a["t_cq"], init_vctrl_v=v_lock)
    e_ml = model_errors(pt, band, len(a["err"]), shift, K_LOCK)
    spice.emit("model_lock_err_ps", np.max(np.abs(e_ml - a["err"])) * 1e12)
    np.savetxt(Path(folder) / "lock_err.csv",
               np.column_stack([a["t_ref"], a["err"], a["vc1"], e_ml]), delimiter=",",
               header="lock run: t_ref_s,phase_err_s (fb lags positive),v_c1_v,model_err_s")
    (Path(folder) / "plant.json").write_text(json.dumps(params, indent=1, sort_keys=True))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, LoopError,
            mm.ModelError) as e:
        print("loop bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
