"""Cosim bench: the whole transistor PLL at N = 16 with the control logic in the run, the RTL
itself (rtl/mulvane_ctrl.sv) in ngspice's d_cosim through Icarus (simulation="ivlng").

The loop bench's lock run (benches/loop.py) drives the logic's controls from sources placed at
the edges that doc/logic.md gives. Here the logic makes them: its clock is the deck's own
reference pin, it reads the deck's fb, lup and ldn, and its outputs drive the deck's controls.

  deck    every analog block as transistors (analog/mulvane_pll.sp), as the loop bench's lock
          run, at its largest step (loop.TSTEP) and options, and its truncation tolerance
          (XTRTOL: ngspice cuts trtol when XSPICE bridges are in a deck); the reference through
          two plain INVx2 (drive.clock_edges), edges from T0 every 4 ns.
  logic   benches/cosim_top.sv around rtl/mulvane_ctrl.sv, compiled here by iverilog into the
          run's folder. The deck's ref, fb, lup and ldn pins reach it through adc_bridges
          (threshold vdd/2, 10 fs); its 12 controls leave through dac_bridges whose outputs
          are the source nodes of the bench's drivers (drive.py's two kit INVx1 a control,
          20 ps source edges), so each pin sees what the loop bench's sources give it. The
          d_cosim output delay is loop.CTL_LAG (50 ps): a control's source edge starts 50 ps
          after the logic's clock edge, as loop.py's sources start 50 ps after the ref pin.
  start   the wake from standby with its codes held. The wrapper runs the logic's own cold
          start before the deck's first reference edge, on a clock of its own and a stand-in
          fb, with the band override at the band the search picks at this corner (loop.search,
          as the loop bench takes it) and standby requested, so that the logic closes the loop,
          parks and holds the band (benches/cosim_top.sv says how). Through that pre-roll the
          deck sees the parked controls (every enable 0, band and nsel held). The filter
          holds vctrl at the fits' 4.0 GHz point of that band (loop.line_fits, at loop.TSTEP),
          as standby holds it on C1 + C2. A register write clears standby on the deck's
          reference edge 0, so the wake starts on edge W = 1 and every later control edge is
          the logic's own: reg_en at W, ring and buffers at W + 8, dividers and detector at
          W + 12, pump at W + 14; then the relock, with the detector's late flags into the
          logic's lock detector, to the stop time.
  stop    STOP_EDGE reference edges after edge 0, plus FB_MARGIN (the CPU budget: see STOP_EDGE).

Run: by the loop bench at tt, N = 16, as a process of its own from that bench's start
(benches/loop.py, start_cosim), in the loop run's folder cosim_bench/; the loop bench prints
each figure below with cosim_ before its name, so signoff reads loop.cosim_NAME (rows
cosim_lock, cosim_sequence). The decks of the fits are the loop bench's own, simulated once
(model/simcache.py). It runs alone as `env PYTHONPATH=. python3 -m benches.cosim` with the
SIGNOFF_* variables of a signoff run set.

Figures (`name = number`):
  band, vctrl_v, kvco_ghz_v   fits: the band held over standby, the control voltage held, and
                              Kvco there (the loop bench's search and line, at this corner)
  ref_cycles, stop_ns         the run's length
  ready                       1 when the wrapper's pre-roll parked the logic with the outputs
                              that the deck saw through it
  first_err_ps                fb less ref at the first comparison (ref edge W + 13)
  lock_err_ps, lock_mean_ps   worst |fb - ref| and mean fb - ref over the run's last ten
                              reference edges (row cosim_lock)
  last_err_ps, err_slope_ps   fb - ref at the last compared edge, and its mean change a cycle
                              over those ten edges (how far the relock still has to go)
  fout_err_ppm                outp's mean frequency over those ten cycles against 4.0 GHz
  fb_count_ok                 1 when each of those ten cycles holds one fb edge and 16 outp edges
  locked                      the logic's locked output at the stop time
  rtl_flagged_last10          of the last ten cycles, those in which the logic's synchronised
                              late flags (lup or ldn) were set
  rtl_clean_cycles            cycles since cp_en ending the run with neither flag, as the lock
                              detector counts them (it declares lock at 64)
  ctl_checks, ctl_errors      each control pin's edges against doc/logic.md's wake (the cycle
                              and count of each edge, codes held, nothing else moving), the
                              pre-roll's ready bit and the status outputs (row cosim_sequence)
  fits_cpu_s, run_cpu_s, cpu_s
"""
import os
import subprocess
import sys
from pathlib import Path

if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import measure, spice
from benches import drive, loop, vco

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "cosim_top.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "mulvane_cosim"

T0 = 1.0e-9                   # source rise of the deck's reference edge 0 (the pre-roll ends
                              # at about 0.3 ns: benches/cosim_top.sv, PRE_HALF 400 fs)
W = 1                         # the wake's first edge (standby cleared on edge 0)
WAKE = {"reg_en": W, "ring_en": W + 8, "buf_en": W + 8, "div_run": W + 12,
        "pfd_rstb": W + 12, "cp_en": W + 14}          # doc/logic.md, "Timing as built"
HELD_LOW = ("preset",)        # held low through the wake (vctrl held, no preset)
CODES = ("band2", "band1", "band0", "nsel1", "nsel0")
CTLS = CODES + ("reg_en", "ring_en", "buf_en", "cp_en", "preset", "div_run", "pfd_rstb")
STATUS = ("locked", "parked", "lol", "cal_fail", "ring_dead", "ready", "rlup", "rldn")
NSEL = 2                      # N = 16
K = W + 12                    # dividers' release; the first comparison is at ref edge K + 1
STOP_EDGE = 45                # the run stops after ref edge 45 (= W + 44: 30 cycles after
                              # cp_en), set by the CPU budget: with XTRTOL the run costs about
                              # 14 ms of CPU a step at tt, 2018 steps every 4 ns while the ring
                              # is held (the 2 ps largest step) and about 2230 once it runs; to
                              # edge 42 it took 92344 steps, 1321.9 s, to edge 50 1544.4 s, and
                              # the fits about 105 s (doc/notes/cosim-step-cost.md)
LAST = 10                     # compared cycles at the end
XTRTOL = 7                    # trtol with the bridges in the deck: ngspice's default, as in the
                              # loop bench's transistor decks (doc/notes/cosim-step-cost.md)
DIG = 1e-14                   # adc_bridge delays
ST_EDGE = 10e-12              # status outputs' dac edges (probes only)


class CosimError(RuntimeError):
    """The cosim bench could not give a trustworthy figure."""


# ---------------------------------------------------------------------------------------------
# The logic


def compile_rtl(folder, band, nsel=NSEL):
    """iverilog the wrapper and the RTL into FOLDER/cosim.vvp (log in FOLDER/iverilog.log)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "cosim.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(out), "-s", TOP,
           "-P%s.BAND=%d" % (TOP, band), "-P%s.NSEL=%d" % (TOP, nsel),
           str(WRAPPER)] + [str(p) for p in RTL]
    with open(folder / "iverilog.log", "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0 or not out.is_file():
        raise CosimError("iverilog failed (%d): see %s" % (rc, folder / "iverilog.log"))
    return out


# ---------------------------------------------------------------------------------------------
# The deck


def ref_rises(n_edges):
    """Source rise times of the deck's reference edges 0 .. n_edges-1."""
    return [T0 + j * loop.TREF for j in range(n_edges)]


def stop_time(stop_edge=STOP_EDGE):
    return T0 + stop_edge * loop.TREF + loop.FB_MARGIN


def deck(c, band, v0, tstop, vvp="cosim.vvp", out="cosim.data"):
    """The whole-PLL deck with the logic in d_cosim (module text)."""
    vdd = c["vdd"]
    n_edges = int((tstop - T0) / loop.TREF) + 1
    ctl_nodes = " ".join("%s_src" % n for n in CTLS)
    st_nodes = " ".join("st_%s" % n for n in STATUS)
    dnodes = " ".join("d_%d" % k for k in range(len(CTLS) + len(STATUS)))
    lines = ["* Mulvane cosim bench: every block as transistors, the logic (RTL) in d_cosim,"
             " corner %s" % c["corner"],
             spice.preamble(c).rstrip(),
             ".include %s" % (ROOT / "analog/mulvane_pll.sp"),
             drive.kit_cells().rstrip(),
             drive.PLAIN_INV.rstrip(),
             "Vdd vdd 0 {vdd}",
             "* bench drivers on their own supply",
             "Vdrv vdrv 0 {vdd}",
             "* reference: 250 MHz from T0",
             drive.clock_edges("ref", ref_rises(n_edges), loop.TREF / 2 - drive.EDGE,
                               "vdrv").rstrip(),
             "* the logic: the deck's ref, fb, lup and ldn in; the controls and its status out",
             "aadc [ref fb lup ldn] [d_ref d_fb d_lup d_ldn] mv_adc",
             ".model mv_adc adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)"
             % (vdd / 2, vdd / 2, DIG, DIG),
             "acos [d_ref d_fb d_lup d_ldn] [%s] mv_cosim" % dnodes,
             ".model mv_cosim d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=%g"
             % (vvp, loop.CTL_LAG),
             "* controls: the logic's outputs are the drivers' source nodes (drive.EDGE edges)",
             "adac_ctl [%s] [%s] mv_dac_ctl"
             % (" ".join("d_%d" % k for k in range(len(CTLS))), ctl_nodes),
             ".model mv_dac_ctl dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g)"
             % (vdd, vdd / 2, drive.EDGE, drive.EDGE),
             "adac_st [%s] [%s] mv_dac_st"
             % (" ".join("d_%d" % k for k in range(len(CTLS), len(CTLS) + len(STATUS))),
                st_nodes),
             ".model mv_dac_st dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g)"
             % (vdd, vdd / 2, ST_EDGE, ST_EDGE)]
    # drive._cells: the two kit INVx1 of drive.ctrl(), fed here by the dac_bridge
    lines += [drive._cells(n, "vdrv", "x1").rstrip() for n in CTLS]
    lines += ["Xpll vdd 0 ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset"
              " div_run pfd_rstb outp outn fb lup ldn outq outqn mulvane_pll",
              "Cl_outp outp 0 %g" % loop.CLOAD,
              "Cl_outn outn 0 %g" % loop.CLOAD,
              "Cl_outq outq 0 %g" % loop.CLOAD,
              "Cl_outqn outqn 0 %g" % loop.CLOAD,
              "* control voltage held on the filter's capacitors, as in standby",
              ".ic v(xpll.vctrl)=%.6f v(xpll.xlpf.c1)=%.6f" % (v0, v0),
              loop.OPTIONS]
    vec = (["v(ref)", "v(fb)", "v(outp)", "v(lup)", "v(ldn)", "v(xpll.xlpf.c1)"]
           + ["v(%s)" % n for n in CTLS] + ["v(st_%s)" % n for n in STATUS]
           + ["v(xpll.vctrl)", "v(xpll.vring)"])
    run = loop._run(loop.TSTEP, tstop, out, " ".join(vec))
    # ngspice cuts the truncation tolerance (trtol) when XSPICE event instances are in a deck;
    # xtrtol puts back the value of the loop bench's decks (doc/notes/cosim-step-cost.md)
    run.insert(1, "set xtrtol=%g" % XTRTOL)
    lines += run
    return "\n".join(lines)


NCOLS = 6 + len(CTLS) + len(STATUS) + 2


# ---------------------------------------------------------------------------------------------
# Measures


def read_run(path):
    """The run's waveforms by name: t, ref, fb, outp, lup, ldn, c1, each control and status,
    vctrl and vring."""
    cols = spice.read_wrdata(path, NCOLS)
    names = (["t", "ref", "fb", "outp", "lup", "ldn", "c1"] + list(CTLS)
             + ["st_" + s for s in STATUS] + ["vctrl", "vring"])
    return dict(zip(names, cols))


def control_checks(t, pins, r, half, wake=WAKE, held_low=HELD_LOW, codes=None):
    """Each control pin against the wake of doc/logic.md.

    PINS: {name: waveform}; R: the reference pin's rising edges (edge 0 first); CODES:
    {name: level 0/1} of the held codes. An enable of WAKE rises once in the whole run, in the
    cycle after its edge (between R[e] and R[e+1]), and never falls; a pin of HELD_LOW and each
    code sits at its level from an eighth of a period before R[0] on (d_cosim starts its outputs at
    0 and sets the codes in the run's first 0.1 ns). Returns [(check, ok, what)].
    """
    out = []
    t0 = r[0] - loop.TREF / 8
    for name, e in wake.items():
        up = measure.edges(t, pins[name], half)
        dn = measure.edges(t, pins[name], half, rising=False)
        if e + 1 >= len(r):
            out.append((name, False, "edge %d past the run" % e))
            continue
        ok = len(up) == 1 and len(dn) == 0 and r[e] < up[0] < r[e + 1]
        out.append((name, ok, "rises %s, falls %d, expected in (%.4g, %.4g)"
                    % (["%.4g" % x for x in up], len(dn), r[e], r[e + 1])))
    for name, lvl in list({n: 0 for n in held_low}.items()) + list((codes or {}).items()):
        v = pins[name][t >= t0]
        ok = bool(np.all(v > half) if lvl else np.all(v < half))
        out.append((name, ok, "held %d from edge 0: %s" % (lvl, ok)))
    return out


def status_checks(t, st, r, half):
    """The logic's own status outputs: ready at the deck's edge 0, parked cleared on W, no
    loss of lock, no cal_fail, no ring_dead."""
    out = []
    i0 = np.searchsorted(t, r[0])
    out.append(("ready", bool(st["ready"][i0] > half), "pre-roll parked with the held outputs"))
    dn = measure.edges(t, st["parked"], half, rising=False)
    ok = (len(dn) == 1 and r[W] < dn[0] < r[W + 1] and st["parked"][i0] > half)
    out.append(("parked", ok, "parked at edge 0 and cleared on W: %s" % ["%.4g" % x for x in dn]))
    for n in ("lol", "cal_fail", "ring_dead"):
        out.append((n, bool(np.all(st[n][t >= r[0]] < half)), "low through the run"))
    return out


def count_ok(r_last, f_e, o_all, n=loop.N):
    """1 when each cycle between consecutive edges of R_LAST holds one fb edge (counted half a
    period early, as fb sits at ref) and N outp edges; else 0."""
    ok = 1
    tref = float(np.median(np.diff(r_last)))
    for a, b in zip(r_last[:-1], r_last[1:]):
        n_fb = np.count_nonzero((f_e >= a - tref / 2) & (f_e < b - tref / 2))
        n_out = np.count_nonzero((o_all >= a) & (o_all < b))
        ok &= int(n_fb == 1 and n_out == n)
    return ok


def clean_run(flagged):
    """Cycles at the end of FLAGGED (a 0/1 sequence, one a cycle) with no flag."""
    n = 0
    for f in reversed(list(flagged)):
        if f:
            break
        n += 1
    return n


def analyse(c, path, tstop, band):
    d = read_run(path)
    t = d["t"]
    if t[-1] < tstop * 0.999:
        raise CosimError("run stopped at %.4g s of %.4g s" % (t[-1], tstop))
    half = c["vdd"] / 2
    r = measure.edges(t, d["ref"], half)
    if len(r) < STOP_EDGE + 1:
        raise CosimError("reference: %d pin edges, expected %d" % (len(r), STOP_EDGE + 1))
    f_e = measure.edges(t, d["fb"], half)
    f_e = f_e[f_e > r[K]]
    r_cmp = r[K + 1:]
    r_cmp = r_cmp[r_cmp < t[-1] - loop.FB_MARGIN / 2]
    if len(r_cmp) < LAST + 1 or len(f_e) < 1:
        raise CosimError("%d compared reference edges, %d fb edges" % (len(r_cmp), len(f_e)))
    err = measure.phase_errors(r_cmp, f_e)
    o_all = measure.edges(t, d["outp"], half)
    r_last = r_cmp[-LAST - 1:]
    o_e = o_all[(o_all >= r_last[0]) & (o_all <= r_last[-1])]
    if len(o_e) < 100:
        raise CosimError("output: %d edges over the last ten reference cycles" % len(o_e))
    fout = (len(o_e) - 1) / (o_e[-1] - o_e[0])
    codes = {"band2": (band >> 2) & 1, "band1": (band >> 1) & 1, "band0": band & 1,
             "nsel1": (NSEL >> 1) & 1, "nsel0": NSEL & 1}
    checks = control_checks(t, d, r, half, codes=codes)
    st = {s: d["st_" + s] for s in STATUS}
    checks += status_checks(t, st, r, half)
    # the logic's synchronised flags, read mid-cycle (they change 50 ps after a ref edge),
    # over the cycles with the pump on (from W + 15: the lock detector counts from cp_en)
    mids = r[WAKE["cp_en"] + 1:] + loop.TREF / 2
    mids = mids[mids < t[-1]]
    flag = ((np.interp(mids, t, st["rlup"]) > half) | (np.interp(mids, t, st["rldn"]) > half))
    return {"r": r, "err": err, "r_cmp": r_cmp, "fout": fout,
            "count_ok": count_ok(r_last, f_e, o_all), "checks": checks,
            "locked": int(st["locked"][-1] > half), "flag": flag.astype(int),
            "c1": np.interp(r_cmp, t, d["c1"]), "vctrl": np.interp(r_cmp, t, d["vctrl"]),
            "vring": np.interp(r_cmp, t, d["vring"])}


# ---------------------------------------------------------------------------------------------


def main():
    workers = loop.simulator_workers()
    c = spice.corner()
    folder = c["dir"]
    # the line's two decks at once (its only parallel work) when the workers allow
    with loop.make_pool(min(workers, 2)) as pool:
        vmid, band, trials, f_vmid = loop.search(c, folder)
        fit = loop.line_fits(c, folder, vmid, band, f_vmid, pool)
    v0 = fit["v0"]
    spice.emit("band", band)
    spice.emit("vctrl_v", v0)
    spice.emit("kvco_ghz_v", fit["kvco"] / 1e9)
    fits_cpu = spice.cpu_seconds()
    spice.emit("fits_cpu_s", fits_cpu, "%.1f")
    run_dir = Path(folder) / "cosim"
    compile_rtl(run_dir, band)
    tstop = stop_time()
    spice.run(deck(c, band, v0, tstop), run_dir, "cosim")
    spice.emit("run_cpu_s", spice.cpu_seconds() - fits_cpu, "%.1f")
    a = analyse(c, run_dir / "cosim.data", tstop, band)
    spice.emit("ref_cycles", STOP_EDGE)
    spice.emit("stop_ns", tstop * 1e9)
    errs = [ck for ck in a["checks"] if not ck[1]]
    for name, ok, what in a["checks"]:
        print("# check %-10s %s  %s" % (name, "ok " if ok else "BAD", what))
    spice.emit("ready", int(dict((n, ok) for n, ok, _ in a["checks"])["ready"]))
    spice.emit("first_err_ps", a["err"][0] * 1e12)
    last = a["err"][-LAST:]
    spice.emit("lock_err_ps", np.max(np.abs(last)) * 1e12)
    spice.emit("lock_mean_ps", np.mean(last) * 1e12)
    spice.emit("last_err_ps", last[-1] * 1e12)
    spice.emit("err_slope_ps", (last[-1] - last[0]) / (len(last) - 1) * 1e12)
    spice.emit("fout_err_ppm", (a["fout"] / loop.FTARGET - 1) * 1e6)
    spice.emit("fb_count_ok", a["count_ok"])
    spice.emit("locked", a["locked"])
    spice.emit("rtl_flagged_last10", int(np.sum(a["flag"][-LAST:])))
    spice.emit("rtl_clean_cycles", clean_run(a["flag"]))
    spice.emit("ctl_checks", len(a["checks"]))
    spice.emit("ctl_errors", len(errs))
    np.savetxt(Path(folder) / "cosim_err.csv",
               np.column_stack([a["r_cmp"][:len(a["err"])], a["err"]]
                               + [a[k][:len(a["err"])] for k in ("c1", "vctrl", "vring")]),
               delimiter=",", header="cosim run: t_ref_s,phase_err_s (fb lags positive),v_c1_v,"
                                     "vctrl_v (at the ref edge),vring_v")
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, loop.LoopError,
            CosimError) as e:
        print("cosim bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
