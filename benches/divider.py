"""Divider bench: buffer + div2 + div678 at the corner, against the ring's reachable top.

Run by signoff (`env PYTHONPATH=. python3 benches/divider.py`, cells bias reg ring buf div2
div678). benches/divider.sp is the same bench as a plain deck (same figures at tt); it is not
the signed-off bench because its chains stop at fast at the 2.5 ps step and the retry below
can't live in a deck (doc/notes/div-deck.md). The model bench runs the N = 16 chain of this
module cut short (run_chains, check_chain). Two ngspice runs, one after the other, in
$SIGNOFF_DIR:

  ring_top   regulator + ring + buffers (benches/vco.py): top band (7), vctrl at the pump's
             upper limit vdd - 0.12 V. Its frequency is the highest the ring can reach.
  chains     three chains side by side, one for each N (12, 14, 16): the divider's buffer (the
             top's second buf instance), div2, div678, and a detector-sized load on fb. The
             buffers' inputs are a complementary clock pair through kit inverters that run
             from a bench supply at the ring's supply at its top (vdd - 0.12 V), so the buffer
             sees the ring's swing. The clock runs at 4 GHz while the buffers settle, rstb is
             released with a real edge (two kit inverters), NOM_CYCLES count cycles of N = 16
             follow at 4 GHz, then the clock steps upward through STEPS (multiples of the ring's
             top), STEP_PERIODS input periods at each step.

div2 retimes the release (analog/div2.sp): rstb's rise is taken on the next falling clock
edge by a synchroniser whose output frees the counting flip-flop (div2's internal reset rstc
falls) half a clock period before the rising edge it counts first. The bench finds that edge
from rstc itself (probed in every chain; its fall at vdd/2 is "the internal release"). A
divide is right when the k-th fb rise after the release follows the (k N)-th rising clock edge
at div2's pin after the internal release by the dividers' delay, give or take half an input
period, with no fb rise missing or extra. At 4 GHz the delay itself must be under one period. The frequency steps are
judged in order; the first step with a wrong divide at any N ends the climb. When every step
divides right, f_div_max is the last step: a lower bound set by STEPS. A chains run that ngspice
stops on "timestep too small" is run once more with the shorter step of TMAX.

Figures:
  f_ring_top_ghz             ring at the top band, vctrl = vdd - 0.12 V
  first_fb_delay_nNN_ps      rstb's rise at the pins (vdd/2) to the first fb rise, 4 GHz
  first_fb_excess_nNN_ps     that delay less N input periods: (rstb to the falling clock edge
                             that takes it) - half a period + div_delay
  release_phase_ps           rstb's rise at the pins to the first rising clock edge at div2's pin
  sample_margin_ps           rstb's rise at the pins to the nearest falling clock edge at div2's
                             pin (the synchroniser samples there), N = 16
  run_lag_ps                 that falling edge to the internal release, N = 16
  run_margin_ps              the internal release to the nearest rising clock edge at div2's
                             pin (the first count's race), least over the three chains
  div_delay_nNN_ps           N-th rising clock edge at div2's pin after the release to that fb rise
  fb_duty_nNN_pct            fb high time over its period, 4 GHz
  count_errors               wrong divides at 4 GHz over NOM_CYCLES count cycles, all three N
  idiv_ua                    div2 + div678 supply current at 4 GHz, N = 16
  f_div_max_ghz              highest step at which all three N divide right
  headroom_pct               f_div_max / f_ring_top - 1
"""
import os
import sys

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from benches import drive
from model import measure, spice

NS = (12, 14, 16)
NSEL = {12: (0, 0), 14: (0, 1), 16: (1, 0)}   # (nsel1, nsel0)
BAND_TOP = 7                 # fastest band (all capacitors out)
PUMP_TOP = 0.12              # the pump holds vctrl at most this far below vdd
F_NOM = 4e9                  # nominal input frequency for the delays, duty and current
T_REL = 1.0e-9               # rstb's source edge: the buffers' outputs run full swing from
                             # their first cycle (their bias settles over ~1.5 ns; the rising
                             # edges drift by under 0.5 ps a period from the first ns on)
NOM_CYCLES = 3               # count cycles of N = 16 at 4 GHz after the first fb rise
STEPS = (0.9, 1.0, 1.1, 1.25, 1.5, 2.0, 2.5)
STEP_PERIODS = 24            # input periods at each step: two count cycles of N = 12
TMAX = (2.5e-12, 1.25e-12)   # maximum time step (trap), first try and retry: at 8 ps ngspice
                             # stops ("timestep too small") on the first full-swing edges, and
                             # at 2.5 ps it still can at fast (doc/notes/div-timestep.md); at
                             # 4 ps it stopped at tt at 0.70 ns, reordered too (2026-12-24,
                             # doc/notes/ring-cpu.md)


def chain_deck(c, f_top, name, tmax):
    """The three chains; returns (deck, source rising edges, [(t_start, f) of each segment])."""
    t_nom = 1.0 / F_NOM
    n_nom = int(np.ceil((T_REL + 1e-10) / t_nom)) + (NOM_CYCLES + 1) * 16 + 2
    steps = [(t_nom, n_nom)] + [(1.0 / (f_top * m), STEP_PERIODS) for m in STEPS]
    # First rising source edge 0.68 of a period in: rstb's source edge (at T_REL, a whole
    # number of periods later) then reaches the pins about three quarters of a period before a
    # rising clock edge at tt, in the middle of a high half: a quarter period from the falling
    # edge at which div2's synchroniser samples it, so the bench sees the release taken on that
    # edge and not the synchroniser's choice between two edges (the wake bench prints how near
    # the PLL's own release comes to it).
    d0 = 0.68 * t_nom
    ckp, rises = drive.clock_steps("ckp", steps, d0, vdd_net="vsw", size="x2")
    ckn, _ = drive.clock_steps("ckn", steps, d0, invert=True, vdd_net="vsw", size="x2")
    segs, k = [], 0
    for period, cycles in steps:
        segs.append((rises[k], 1.0 / period))
        k += cycles
    t_stop = rises[-1] + 2 * steps[-1][0]
    lines = ["* divider chains: 4 GHz, then steps up to %.4g GHz" % (f_top * STEPS[-1] / 1e9),
             spice.preamble(c), drive.kit_cells(),
             "Vdd vdd 0 {vdd}",
             "* the clock drive runs at the ring's supply at its top: the buffers see its swing",
             "Vsw vsw 0 {vdd-%g}" % PUMP_TOP,
             ckp, ckn,
             drive.ctrl("rstb", [(0, 0), (T_REL, 1)], size="x2"),
             drive.ctrl("lo", 0), drive.ctrl("hi", 1),
             ]
    for n in NS:
        s1, s0 = ("hi" if b else "lo" for b in NSEL[n])
        lines += [
            "* chain N = %d: buffer, div2, div678 on their own supply, detector-sized load" % n,
            "Vdiv%d vdiv%d 0 {vdd}" % (n, n),
            "Xbuf%d vdd 0 hi ckp ckn dclk%d dclkb%d buf" % (n, n, n),
            "Xd2_%d vdiv%d 0 dclk%d rstb q%d qb%d div2" % (n, n, n, n, n),
            "Xd678_%d vdiv%d 0 q%d rstb %s %s fb%d div678" % (n, n, n, s1, s0, n),
            "* the detector's fb input: 2 + 3 fins of gate (its flip-flop's clocked pair)",
            "Nfl%d_p fbl%d fb%d vdd vdd pmos_lvt nfin=2 l=21n" % (n, n, n),
            "Nfl%d_n fbl%d fb%d 0 0 nmos_lvt nfin=3 l=21n" % (n, n, n),
        ]
        for net in ("dclk", "dclkb", "q", "qb", "fb", "fbl"):
            lines.append("Cw_%s%d %s%d 0 {cwire}" % (net, n, net, n))
    for net in ("ckp", "ckn", "rstb", "lo", "hi"):
        lines.append("Cw_%s %s 0 {cwire}" % (net, net))
    t_fb1 = T_REL + 16 * t_nom + 1e-10
    t_nom_end = t_fb1 + NOM_CYCLES * 16 * t_nom
    vecs = " ".join("v(dclk%d) v(fb%d) v(xd2_%d.rstc)" % (n, n, n) for n in NS)
    lines += [
        # 10 GOhm from every node to ground: the OSDI transistors add no gmin, and at -40 C the
        # TSPC nodes that float while the clock is high (reset holds q high) leave the operating
        # point singular (doc/notes/div-op-floating-nodes.md). Under 75 pA a node.
        ".option method=trap rshunt=1e10",
        ".tran %.4g %.6g 0 %.4g" % (tmax, t_stop, tmax),
        ".control",
        "run",
        # N = 16's dividers: whole count cycles at 4 GHz, from after its first fb rise (a deck
        # without the N = 16 chain, as the model bench cuts it for N = 14 or 12, has none)
        ("meas tran idiv16 avg i(Vdiv16) from=%.6g to=%.6g" % (t_fb1, t_nom_end)
         if 16 in NS else "* no N = 16 chain: no dividers' current"),
        "wrdata %s.dat v(rstb) %s" % (name, vecs),
        "echo mulvane_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", np.array(rises), segs, t_nom_end


def segment_of(t, segs, lat):
    """Index of the segment that pin time T belongs to (source time T - LAT)."""
    starts = np.array([s for s, _ in segs])
    return int(np.searchsorted(starts, t - lat, side="right") - 1)


def check_chain(t, clk, fb, rel, n, segs, lat, vmid, t_nom_end, run=None):
    """Count check of one chain.

    REL: rstb's rise at the pins; RUN: div2's internal release (rstc's fall), from which the
    clock's rising edges are counted (REL if None). Returns (errors per segment,
    first-fb delay from REL, dividers' delay, duty at 4 GHz, release phase: REL to the first
    rising clock edge at div2's pin, RUN to its first counted rising clock edge).
    """
    run = rel if run is None else run
    if run < rel:
        raise measure.MeasureError("N = %d: div2 released before rstb rose" % n)
    ce_all = measure.edges(t, clk, vmid, True)
    ce = ce_all[ce_all > run]
    phase = ce_all[ce_all > rel][0] - rel if np.any(ce_all > rel) else None
    fr = measure.edges(t, fb, vmid, True)
    fr = fr[fr > rel]
    ff = measure.edges(t, fb, vmid, False)
    if len(ce) < 2 * n or len(fr) < 2:
        raise measure.MeasureError("N = %d: too few clock or fb edges after the release" % n)
    errors = np.zeros(len(segs), int)
    launches = ce[n - 1::n]
    # a launch needs its fb rise inside the run: drop the last ones near the end
    launches = launches[launches < ce[-1] - 2 * np.median(np.diff(ce[-8:]))]
    d_ref = fr[0] - launches[0]
    if not 0 < d_ref < 1.0 / F_NOM:
        errors[0] += 1          # the first fb rise is not launched by the N-th edge
    for k, tl in enumerate(launches):
        seg = segment_of(tl, segs, lat)
        period = 1.0 / segs[seg][1]
        if k >= len(fr) or abs(fr[k] - tl - d_ref) > period / 2:
            errors[seg] += 1
    extra = fr[len(launches):]
    extra = extra[extra < launches[-1] + 2 * d_ref + 1e-12] if len(launches) else extra
    for te in extra:
        errors[segment_of(te, segs, lat)] += 1
    duty = []
    for a, b in zip(fr[:-1], fr[1:]):
        if b > t_nom_end:
            break
        fall = ff[(ff > a) & (ff < b)]
        if len(fall) == 1:
            duty.append((fall[0] - a) / (b - a))
    if not duty:
        raise measure.MeasureError("N = %d: no whole fb cycle at 4 GHz" % n)
    return errors, fr[0] - rel, d_ref, float(np.mean(duty)), phase, ce[0] - run


def run_chains(c, f_top, name="chains"):
    """Run the chains; return ({n: check_chain(...)}, segments, dividers' current at 4 GHz: None
    when NS lacks the N = 16 chain)."""
    for k, tmax in enumerate(TMAX):
        deck, rises, segs, t_nom_end = chain_deck(c, f_top, name, tmax)
        try:
            res = spice.run(deck, c["dir"], name, measures=("idiv16",) if 16 in NS else ())
            break
        except spice.SpiceError as e:
            # a numerical stop is run again at the shorter step; anything else fails the bench
            log = (c["dir"] / (name + ".log")).read_text(errors="replace").lower()
            if "timestep too small" not in log or k == len(TMAX) - 1:
                raise
            name = name + "_fine"
    cols = spice.read_wrdata(c["dir"] / (name + ".dat"), ncols=1 + 3 * len(NS))
    t, rstb = cols[0], cols[1]
    if t[-1] < rises[-1]:
        raise spice.SpiceError("%s: run stopped at %g s" % (name, t[-1]))
    vmid = c["vdd"] / 2
    rel = measure.edges(t, rstb, vmid, True)
    if len(rel) != 1:
        raise measure.MeasureError("%s: rstb rose %d times, expected once" % (name, len(rel)))
    out, sync = {}, {}
    for i, n in enumerate(NS):
        clk = cols[2 + 3 * i]
        # latency from the clock's source edges to div2's pin, at 4 GHz before the release
        ce = measure.edges(t, clk, vmid, True)
        ce = ce[(ce > T_REL - 10 / F_NOM) & (ce < T_REL)]
        src = rises[(rises > T_REL - 12 / F_NOM) & (rises < T_REL)]
        lat = np.median([e - src[src < e][-1] for e in ce if np.any(src < e)])
        run = measure.edges(t, cols[4 + 3 * i], vmid, False)
        if len(run) != 1:
            raise measure.MeasureError("N = %d: div2's rstc fell %d times, expected once"
                                       % (n, len(run)))
        out[n] = check_chain(t, clk, cols[3 + 3 * i], rel[0], n, segs, lat, vmid, t_nom_end,
                             run=run[0])
        sync[n] = release_sample(rel[0], run[0], measure.edges(t, clk, vmid, True),
                                 measure.edges(t, clk, vmid, False))
    return out, segs, (-res["idiv16"] if 16 in NS else None), sync


def release_sample(rel, run, clk_rise, clk_fall):
    """(REL to the nearest falling clock edge, the last falling edge before RUN to RUN, RUN
    to the nearest rising clock edge), s. REL: rstb at the pins; RUN: div2's internal release.
    The synchroniser in div2 samples rstb on a falling edge: RUN must come before the rising
    edge that follows it (else an error)."""
    r = np.asarray(clk_rise, float)
    f = np.asarray(clk_fall, float)
    fb4 = f[f < run]
    if len(fb4) == 0 or len(f) == 0 or len(r) == 0:
        raise measure.MeasureError("no clock edge around the release")
    lag = run - fb4[-1]
    if np.any((r > fb4[-1]) & (r < run)):
        raise measure.MeasureError("internal release %.3g s after a falling clock edge, past a "
                                   "rising one" % lag)
    return (float(np.min(np.abs(f - rel))), float(lag), float(np.min(np.abs(r - run))))


TOP_CYCLES = 10      # counted cycles of ring_top (20 before 2026-12-24): the headroom is the
                     # highest step over f_top, and the steps are multiples of f_top, so the row
                     # does not read f_top's last digits; f_ring_top_ghz moved -0.06 % at tt
                     # (recounted on a run of the bench before this cut)


def ring_top(c):
    """Frequency of the ring at the top band with vctrl at the pump's upper limit."""
    from benches import vco
    f, _, _ = vco.freq(c, c["dir"], c["vdd"] - PUMP_TOP, BAND_TOP, name="ring_top",
                       f_guess=4e9, cycles=TOP_CYCLES)
    return f


def emit_headroom(errors, segs, f_top):
    """f_div_max_ghz and headroom_pct: the highest clock step below the first that any chain
    miscounts (ERRORS[k]: miscounts in segment k of SEGS), against the ring's top F_TOP."""
    f_max = None
    for k in range(1, len(segs)):
        if errors[k]:
            break
        f_max = segs[k][1]
    if f_max is None:
        raise measure.MeasureError("the chains miscount at the lowest step, %.3g GHz"
                                   % (segs[1][1] / 1e9))
    spice.emit("f_div_max_ghz", f_max / 1e9, "%.4f")
    spice.emit("headroom_pct", (f_max / f_top - 1) * 100, "%.2f")


def main():
    c = spice.corner()
    c["dir"].mkdir(parents=True, exist_ok=True)
    f_top = ring_top(c)
    spice.emit("f_ring_top_ghz", f_top / 1e9, "%.4f")

    res, segs, idiv, sync = run_chains(c, f_top)
    for n in NS:
        _, delay, ddiv, duty, phase, _ = res[n]
        spice.emit("first_fb_delay_n%d_ps" % n, delay * 1e12, "%.2f")
        spice.emit("first_fb_excess_n%d_ps" % n, (delay - n / F_NOM) * 1e12, "%.2f")
        spice.emit("div_delay_n%d_ps" % n, ddiv * 1e12, "%.2f")
        spice.emit("fb_duty_n%d_pct" % n, duty * 100, "%.2f")
    spice.emit("release_phase_ps", res[16][4] * 1e12, "%.2f")
    spice.emit("sample_margin_ps", sync[16][0] * 1e12, "%.2f")
    spice.emit("run_lag_ps", sync[16][1] * 1e12, "%.2f")
    spice.emit("run_margin_ps", min(sync[n][2] for n in NS) * 1e12, "%.2f")
    spice.emit("count_errors", sum(int(res[n][0][0]) for n in NS), "%d")
    spice.emit("idiv_ua", idiv * 1e6, "%.2f")
    emit_headroom(sum(res[n][0] for n in NS), segs, f_top)
    spice.emit_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as e:
        print("divider bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
