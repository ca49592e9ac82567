"""Start-up bench: the whole PLL on transistors from every node at 0 V, with the logic's
cold-start timing, through the preset to the ring's release and the first open-loop counts.

Run from the repo root (env PYTHONPATH=. python3 benches/startup.py) by signoff at a corner.
The top deck of benches/wake.py (analog/mulvane_pll.sp, every block; controls from sources
through kit inverters, a source edge ~50 ps after the ref pin's crossing, as the logic's
flip-flops), N = 16. Timing (design review R17, the logic's cold start), in ref edges:
  edge 0     reg_en = 1, preset = 1, band = 4; ring_en = buf_en = div_run = pfd_rstb =
             cp_en = 0 (band 4 and N = 16 are held from t = 0)
  edge 252   ring_en = buf_en = 1 (k - 4)
  edge 256   div_run = 1 (k = PRESET_WAIT); pfd_rstb and cp_en stay 0 (the search counts
             open-loop, vctrl held at vmid by the preset)
Two runs (benches/wake.py's two_runs), so that the microsecond of preset, in which nothing
oscillates, is cheap:
  1. from every node at 0 V (`uic`) to T_SPLIT, 0.15 ns before edge 252 (ref low), at a largest
     step of STEP_PRESET_TS (2 ns; STEP_PRESET, 0.5 ns, with fast devices or where 2 ns stops;
     nothing oscillates, the filter settles over some 100 ns),
     trap with reltol 1e-4 (doc/notes/startup-timestep.md); ref is held
     low through this run: it reaches only the detector, held in reset by pfd_rstb = 0, and its
     edges would set the step (about 4 s of CPU a cycle). Only the last 0.1 ns is kept, and
     every node voltage at its end is written out;
  2. from those node voltages (.ic on every node, operating point with them held), with every
     source shifted by T_SPLIT and ref running from edge 252, with chgtol 1e-16 (RUN_OPT, the
     wake bench's edge runs' options), at the top deck's largest step
     (2 ps, once more at 1 ps if ngspice stops with "timestep too small", as the wake bench
     does; with fast devices 1 ps from the start, the step that holds there), to the time of
     N (NFB + 1) + RING_MARGIN periods after the dividers' release of a ring at F_LOW, 10 %
     under the corner's ring (stop_time): fb's first NFB + 1 edges fall inside it. When fb has
     fewer and the run was shorter than that time at the ring's own frequency (from its 10th
     full-swing cycle to the dividers' release), both runs go again, sized for that ring.
  MULVANE_STEPS=1 runs instead the proof of the held run's step and run 2's chgtol: both runs
  to PROOF_AFTER (5 ns) past the ring's release, new (held run at the corner's step, run 2 with
  RUN_OPT) and old (STEP_PRESET_OLD, 100 ps; chgtol 1e-17), printing steps_vctrl_err_mv_new /
  _old, steps_vmid_v_*, steps_vring_v_*, steps_start_ns_*, steps_outp_last_edge_ps_* (the
  ring's last edge after the release), steps_f_ring_ghz_*, steps_startup_held_*_ps and
  steps_startup_chgtol_*.
  Both runs carry the wake bench's shunt on every node (WAKE_RSHUNT, 100 pA/V), as the wake
  bench's runs of the same deck do; vctrl is held by the preset, so the shunt moves it by far
  less than the row. The stops at fast are numerical: they come and go with the order of the
  deck's lines, a shunt or a femtofarad on a static node (doc/notes/startup-fast-timestep.md).
Checks and figures:
  vctrl_err_mv   vctrl less vmid when the ring_en pin crosses vdd/2 (the preset has settled)
  vmid_v, vring_v  vmid and vring at that moment
  start_ns       ring_en pin crossing to the end of the 10th full-swing cycle of p0 (between
                 rising crossings of vring/2, above 80 % and below 20 % of vring)
  fb_err_pct     fb's frequency over its NFB periods against the ring's over the same span / 16
                 (outp's rising edges)
  f_ring_ghz     the ring's frequency in band 4 at vmid, from that span
  failed         1 when the ring did not make 10 full-swing cycles before the release of the
                 dividers, or fb has fewer than NFB + 1 edges, or |fb_err_pct| > 1; else 0
  cpu_s
"""
import os
import sys
from pathlib import Path

# Run as a script, Python puts benches/ first on the path, where benches/model.py would stand
# in for the model package: take it off, so `model` is the package at the root.
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import spice, measure
from benches import vco, wake

PRESET_WAIT = 256
RING_EDGE = PRESET_WAIT - 4
BAND = 4
T_SPLIT = wake.edge_time(RING_EDGE - 1) + 3.85e-9   # ref low, 0.15 ns before edge 252 (1 ns
                         # before to 2026-12-25: run 2 ran 0.85 ns more of the held state at
                         # its 1 to 2 ps step; note "start-up and preset benches: CPU",
                         # third round)
STEP_PRESET = 0.5e-9     # largest step of the held run, where nothing oscillates: the filter
                         # settles on RC of 1 kOhm x 100 pF (100 ns); at fast 2 and 5 ns stopped
                         # ("timestep too small") 125 ns in, where the disabled pump's amplifier
                         # nodes snap as vctrl rises, and 1 ns ran through
                         # (doc/notes/startup-cpu.md)
STEP_PRESET_TS = 2e-9    # the held run's largest step with typical and slow devices: at tt 5 ns
                         # ran through with every node at its end within 0.2 mV of the 100 ps
                         # run (note "start-up and preset benches: CPU"); a held run that stops
                         # at it runs again at STEP_PRESET
STEP_PRESET_OLD = 100e-12   # the held run's step before, for the proof (MULVANE_STEPS=1)
STEPS_FF = (1e-12,)      # the second run's largest step with fast devices: at 2 ps it stopped
                         # ("timestep too small") in 5 of the 7 fast runs seen (the two with the
                         # wire doubled ran through), once in both orders, and 1 ps ran through in
                         # both runs of it that went to their end (doc/notes/startup-fast-timestep.md)
RUN_OPT = wake.OPT_EDGE  # run 2 at chgtol 1e-16, as the wake bench's edge runs: at 1e-17 (OPT_TOP,
                         # before) trap rejected 468 of 8913 time points over 8 ns at fast, at 1e-16
                         # none (doc/notes/startup-cpu.md)
RUN_OPT_OLD = wake.OPT_TOP   # run 2's options before, for the proof (MULVANE_STEPS=1)
NFB = 3                  # fb periods counted after the release
F_LOW = {"tt": 3.8e9, "ss": 3.15e9, "ff": 4.7e9}   # run 2 is sized for a ring this fast or
                         # faster in band 4 at vmid: 10 % under the ring's 4.23 / 3.55 / 5.21 GHz
                         # at tt / slow / fast here (doc/notes/startup-cpu.md); a slower ring (a
                         # crossing, the wire doubled) runs again sized for itself
F_LOW_OTHER = 3.0e9      # a process not in F_LOW
RING_MARGIN = 4          # ring periods past the NFB + 1 fb edges' N (NFB + 1): div2's synchroniser
                         # takes half a period, the dividers' delay a fraction of one
PROOF_AFTER = 5e-9       # the proof's runs stop this long after the ring's release
PROBES = ("ring_en", "div_run", "fb", "outp", "xpll.p0", "xpll.vring", "xpll.vctrl",
          "xpll.vmid")
FB_TOL = 1.0             # per cent


def controls():
    """The cold-start controls: {name: level or [(source time, level)]}."""
    w = wake.band_waves(BAND)
    w.update({"reg_en": [(wake.ctrl_at(0), 1)],
              "preset": [(wake.ctrl_at(0), 1)],
              "ring_en": [(wake.ctrl_at(RING_EDGE), 1)],
              "buf_en": [(wake.ctrl_at(RING_EDGE), 1)],
              "div_run": [(wake.ctrl_at(PRESET_WAIT), 1)],
              "pfd_rstb": 0, "cp_en": 0})
    return w


def stop_time(f_ring):
    """Stop of run 2: N (NFB + 1) + RING_MARGIN periods of a ring of F_RING after the dividers'
    release, time for fb's first NFB + 1 edges."""
    return wake.ctrl_at(PRESET_WAIT) + (wake.N * (NFB + 1) + RING_MARGIN) / f_ring


def f_low(c):
    return F_LOW.get(c.get("process"), F_LOW_OTHER)


def step_preset(c):
    """The held run's largest step at the corner."""
    return STEP_PRESET if c.get("process") == "ff" else STEP_PRESET_TS


def run(c, folder, name, tstop, step1=None, run_options=RUN_OPT):
    """The two runs to TSTOP (held run at a largest step STEP1, default step_preset(); run 2
    with the .option text RUN_OPTIONS): the columns of PROBES. A held run that stops at a
    step over STEP_PRESET runs again at STEP_PRESET."""
    steps = controls()
    step1 = step1 or step_preset(c)

    def two(nm, st):
        return wake.two_runs(
            c, folder, nm, lambda sh: wake.shifted(steps, sh), T_SPLIT, tstop, PROBES,
            uic=True, step1=st, ref_held=True, rshunt=wake.WAKE_RSHUNT,
            steps=STEPS_FF if c.get("process") == "ff" else wake.WAKE_STEPS,
            run_options=run_options)
    try:
        return two(name, step1)
    except spice.SpiceError as e:
        held = list(Path(folder).glob(name + "_held*/end.raw"))
        if step1 <= STEP_PRESET or held or "timestep too small" not in str(e).lower():
            raise
    print("# %s: the held run stopped at a %.3g s largest step; again at %.3g s"
          % (name, step1, STEP_PRESET), flush=True)
    return two(name + "_p5", STEP_PRESET)


def release(c, t, ren):
    """The ring_en pin's one crossing of vdd/2 (s)."""
    e = measure.edges(t, ren, c["vdd"] / 2, True)
    if len(e) != 1:
        raise vco.BenchError("ring_en rose %d times" % len(e))
    return e[0]


def figures(c, cols):
    """The bench's figures from run 2's columns: {name: value}; 'longer' is a stop time (s)
    for a run again when fb has too few edges and the run was shorter than stop_time() of the
    ring as it ran (from its 10th full-swing cycle to the dividers' release) less 2 %, else
    None."""
    t, ren, rel, fb, outp, p0, vring, vctrl, vmid = cols
    half = c["vdd"] / 2
    t_ren = release(c, t, ren)
    t_rel = measure.edges(t, rel, half, True)
    if len(t_rel) != 1:
        raise vco.BenchError("div_run rose %d times" % len(t_rel))
    t_rel = t_rel[0]
    i = np.searchsorted(t, t_ren)
    out = {"vctrl_err_mv": (vctrl[i] - vmid[i]) * 1e3, "vmid_v": vmid[i], "vring_v": vring[i],
           "longer": None}
    vr = float(np.mean(vring[t > t_ren]))
    end = wake.full_swing_end(t, p0, t_ren, wake.CYCLES, vr)
    failed = 0
    if end is None or end > t_rel:
        failed = 1
    if end is not None:
        out["start_ns"] = (end - t_ren) * 1e9
    fb_e = measure.edges(t, fb, half, True)
    fb_e = fb_e[fb_e > t_rel]
    if len(fb_e) >= NFB + 1:
        fb_e = fb_e[:NFB + 1]
        f_fb = NFB / (fb_e[-1] - fb_e[0])
        f_ring = measure.frequency(t, outp, half, fb_e[0], fb_e[-1])
        out["fb_err_pct"] = (f_fb * wake.N / f_ring - 1) * 100
        out["f_ring_ghz"] = f_ring / 1e9
        if abs(out["fb_err_pct"]) > FB_TOL:
            failed = 1
    else:
        failed = 1
        # the stop was sized for a ring of F_LOW or faster: a slower ring that ran full swing
        # from its start to the dividers' release gets a run sized for it
        if end is not None and end < t_rel:
            f_free = measure.frequency(t, p0, vr / 2, end, t_rel)
            # (2 % of slack: a ring at the bound, measured a hair slower, is not run again)
            if t[-1] < stop_time(1.02 * f_free):
                out["longer"] = stop_time(0.95 * f_free)
    out["failed"] = failed
    return out


def steps_proof(c, folder):
    """MULVANE_STEPS=1: the held run at step_preset() and run 2 with RUN_OPT (new), and the held
    run at STEP_PRESET_OLD and run 2 with RUN_OPT_OLD (old), each to PROOF_AFTER past the
    ring's release: vctrl less vmid, vmid and vring at the release, the ring's start time and
    its frequency over its last cycles."""
    tstop = wake.ctrl_at(RING_EDGE) + PROOF_AFTER
    for tag, step, opts in (("new", step_preset(c), RUN_OPT), ("old", STEP_PRESET_OLD,
                                                             RUN_OPT_OLD)):
        t, ren, _, _, outp, p0, vring, vctrl, vmid = run(c, folder, "steps_" + tag, tstop,
                                                         step, opts)
        t_ren = release(c, t, ren)
        i = np.searchsorted(t, t_ren)
        vr = float(np.mean(vring[t > t_ren]))
        end = wake.full_swing_end(t, p0, t_ren, wake.CYCLES, vr)
        if end is None:
            raise vco.BenchError("steps proof: no %d full-swing cycles in the %s run"
                                 % (wake.CYCLES, tag))
        e = measure.edges(t, outp, c["vdd"] / 2, True)
        e = e[e > end]
        if len(e) < 2:
            raise vco.BenchError("steps proof: outp has no cycles after the start")
        spice.emit("steps_startup_held_%s_ps" % tag, step * 1e12, "%g")
        spice.emit("steps_startup_chgtol_%s" % tag, float(opts.split("chgtol=")[1].split()[0]),
                   "%g")
        spice.emit("steps_vctrl_err_mv_%s" % tag, (vctrl[i] - vmid[i]) * 1e3)
        spice.emit("steps_vmid_v_%s" % tag, vmid[i])
        spice.emit("steps_vring_v_%s" % tag, vring[i])
        spice.emit("steps_start_ns_%s" % tag, (end - t_ren) * 1e9)
        spice.emit("steps_outp_last_edge_ps_%s" % tag, (e[-1] - t_ren) * 1e12)
        spice.emit("steps_f_ring_ghz_%s" % tag, (len(e) - 1) / (e[-1] - e[0]) / 1e9)
    spice.emit_cpu()


def main():
    c = spice.corner()
    folder = c["dir"] / "startup"
    if os.environ.get("MULVANE_STEPS") == "1":
        steps_proof(c, folder)
        return
    fig = figures(c, run(c, folder, "startup", stop_time(f_low(c))))
    if fig["longer"] is not None:
        print("# the ring ran below %.3g GHz: run again to %.4g s" % (f_low(c) / 1e9,
                                                                   fig["longer"]), flush=True)
        fig = figures(c, run(c, folder, "startup_longer", fig["longer"]))
    for name in ("vctrl_err_mv", "vmid_v", "vring_v", "start_ns", "fb_err_pct", "f_ring_ghz"):
        if name in fig:
            spice.emit(name, fig[name])
    spice.emit("failed", fig["failed"], "%d")
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("start-up bench failed: %s\n" % e)
        sys.exit(1)
