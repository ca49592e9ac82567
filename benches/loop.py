"""Loop bench: the whole transistor PLL at N = 16, started as the logic starts it after a wake,
with a step of the reference's phase, run until settled; then the model on the same sequence.

Every analog block is the transistor subcircuit of analog/ (through $SIGNOFF_NETLIST and the
top analog/mulvane_pll.sp). The controls that the logic drives are sources through kit
inverters (benches/drive.py), each with its source edge CTL_LAG after the reference pin's
rising crossing, as a flip-flop's clock-to-Q. Steps, all at the bench's corner:

 1. Fits (regulator + ring + buffer decks of benches/vco.py; vmid from a .op of its block):
    the band the logic's search takes at the corner's vmid (band_search_pick over the trial
    bands only), the control voltage giving 4.0 GHz in that band (secant, within 0.1 %), and
    Kvco there (the secant's last two points, within 30 mV).
 2. The transistor deck, started as after a wake: reg_en high, preset low, vctrl and the
    filter's C1 at the 4.0 GHz voltage (.ic), the ring held, the buffers parked, the dividers
    and the detector reset, the pump off. ring_en = buf_en = 1 at reference edge K-4 (edge 0),
    div_run = pfd_rstb = 1 at edge K, cp_en = 1 at edge K+2. The ring's phase at edge K is
    therefore fixed, and the first fb edge falls a fixed offset after ref K+1. From edge K+1
    on, the reference's edges come STEP earlier (a step of ref's phase: fb lags by the offset
    plus STEP at the first comparison). The run ends at TSTOP, at a fixed largest step TSTEP.
 3. The model (model/mulvane.py, Plant) with parameters from step 1's fits, driven by the
    same control sequence and the same step, compared cycle by cycle with the transistors.

Figures (`name = number`):
  band, vctrl_v, kvco_ghz_v      the band the search picks at vmid, the start's control voltage
                                 (4.0 GHz in that band), Kvco there (secant of two points
                                 within 30 mV of each other, one of them the start)
  vmid_v, start_freq_err_pct     the corner's vmid; the fits' frequency at vctrl_v vs 4.0 GHz
  first_err_ps                   the first comparison: fb edge less ref edge K+1 (fb lags +)
  phase_err_ps                   worst |fb - ref| over the last ten reference edges of the run
  phase_mean_ps                  mean of those ten
  fout_err_ppm                   mean frequency of outp over those ten cycles against 4.0 GHz
  power_mw                       mean supply power of the PLL over those cycles (the bench's
                                 drivers are on their own supply), buffer and 20 fF loads in
  model_err_pct                  max over the compared cycles j of |e_model(j) - e_tr(j)|, as a
                                 % of STEP, where e(j) is fb - ref at reference edge K+j
                                 (j = 1 .. the run's last edge with its fb edge in the run)
  cpu_s                          CPU time of the bench and its simulators
"""
import json
import os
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
N = 16
NSEL = (1, 0)                 # nsel1 nsel0 = 10: divide by 8 after the /2, N = 16
FTARGET = N * FREF
T0 = 0.5e-9                   # source rise of reference edge 0 (= K-4: the ring's release)
K = 4                         # div_run and pfd_rstb rise at edge K, cp_en at K+2
STEP = 150e-12                # the reference's edges K+1 on come this much earlier
CTL_LAG = 50e-12              # control source edge after the ref pin's rising crossing
DRV_DELAY = 12e-12            # ref source edge start to the ref pin's crossing (two plain
                              # INVx2 into the PFD; measured in each run, printed as ref_drv_ps)
TSTEP = 2e-12                 # largest step
TSTOP = 130e-9               # release at 16.5 ns; the slow run still drained at 128 ns
OPTIONS = ".option method=trap chgtol=1e-17 itl1=500 rshunt=1e10"
CLOAD = 20e-15                # the link's load on each output
FIT_TOL = 1e-3                # secant: within 0.1 % of 4.0 GHz in the fits' deck
KVCO_GUESS = 10e9             # first secant step, Hz/V (the design review's measured 9 to 11)
KVCO_SPAN = 0.030             # Kvco from the secant's last two points when this close
KVCO_DV = 0.010               # else from v0 and a point 10 mV from it


class LoopError(RuntimeError):
    """The loop bench could not give a trustworthy figure."""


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


def fits(c, folder):
    """Band, control voltage and Kvco of the start, from regulator + ring + buffer decks."""
    vmid = vmid_level(c, folder)
    f_vmid = {}
    vring = {}

    def f_band(b):
        if b not in f_vmid:
            f_vmid[b], vring[(vmid, b)], _ = vco.freq(c, folder, vmid, b)
        return f_vmid[b]

    band, trials = mm.band_search_pick(f_band, N, FREF)
    curve = {vmid: f_vmid[band]}

    def f_at(v):
        if v not in curve:
            curve[v], vring[(v, band)], _ = vco.freq(c, folder, v, band)
        return curve[v]

    # secant on vctrl toward 4.0 GHz, from vmid; the first step on a 10 GHz/V guess
    v_a, f_a = vmid, f_at(vmid)
    v_b = vmid + min(max((FTARGET - f_a) / KVCO_GUESS, -0.06), 0.06)
    v_b = round(v_b, 4)
    f_b = f_at(v_b)
    for _ in range(4):
        if abs(f_b / FTARGET - 1) < FIT_TOL:
            break
        if f_b == f_a:
            raise LoopError("band %d: frequency flat in vctrl" % band)
        v_n = v_b + (FTARGET - f_b) * (v_b - v_a) / (f_b - f_a)
        v_n = round(min(max(v_n, 0.25), 0.60), 4)
        v_a, f_a, v_b, f_b = v_b, f_b, v_n, f_at(v_n)
    if abs(f_b / FTARGET - 1) > 0.01:
        raise LoopError("band %d: no control voltage within 1 %% of 4 GHz (best %.5g Hz at %.4f V)"
                        % (band, f_b, v_b))
    v0, f0 = v_b, f_b
    # Kvco at the start: the secant's last two points where they lie within KVCO_SPAN of each
    # other around the start, else a point KVCO_DV from v0 toward the other one
    if abs(v_a - v0) > KVCO_SPAN:
        v_a = round(v0 - KVCO_DV if v_a < v0 else v0 + KVCO_DV, 4)
        f_a = f_at(v_a)
    kvco = (f_b - f_a) / (v_b - v_a)
    return {"vmid": vmid, "band": band, "trials": trials, "f_vmid": dict(f_vmid), "v0": v0, "f0": f0,
            "kvco": kvco,
            "points": [(v, vring[(v, band)], f) for v, f in sorted(curve.items())]}


# ---------------------------------------------------------------------------------------------
# 2. The transistor deck


def ref_rises(n_edges):
    """Source rise times of the reference's edges 0 .. n_edges-1, with the step at K+1."""
    return [T0 + j * TREF - (STEP if j >= K + 1 else 0.0) for j in range(n_edges)]


def ctl_time(edge):
    """Source edge of a control that the logic changes on reference edge EDGE."""
    return ref_rises(edge + 1)[edge] + DRV_DELAY + CTL_LAG


def deck(c, band, v0, tstop, tstep=TSTEP, out="loop.data"):
    """The whole-PLL deck, started as after a wake (module docstring, step 2)."""
    root = Path.cwd()
    b2, b1, b0 = (band >> 2) & 1, (band >> 1) & 1, band & 1
    n_edges = int((tstop - T0) / TREF) + 1
    t_ring, t_rel, t_cp = ctl_time(K - 4), ctl_time(K), ctl_time(K + 2)
    lines = ["* Mulvane loop bench, corner %s" % c["corner"],
             spice.preamble(c).rstrip(),
             ".include %s" % (root / "analog/mulvane_pll.sp"),
             drive.kit_cells().rstrip(),
             drive.PLAIN_INV.rstrip(),
             "Vdd vdd 0 {vdd}",
             "* bench drivers on their own supply, so power_mw is the PLL's alone",
             "Vdrv vdrv 0 {vdd}",
             "* reference: 250 MHz, its edges from K+1 on %g ps earlier (the phase step)" % (STEP * 1e12),
             drive.clock_edges("ref", ref_rises(n_edges), TREF / 2 - drive.EDGE, "vdrv").rstrip(),
             drive.ctrl("band2", b2, "vdrv").rstrip(),
             drive.ctrl("band1", b1, "vdrv").rstrip(),
             drive.ctrl("band0", b0, "vdrv").rstrip(),
             drive.ctrl("nsel1", NSEL[0], "vdrv").rstrip(),
             drive.ctrl("nsel0", NSEL[1], "vdrv").rstrip(),
             drive.ctrl("reg_en", 1, "vdrv").rstrip(),
             drive.ctrl("preset", 0, "vdrv").rstrip(),
             "* the logic's wake: ring and buffers at edge K-4, dividers and detector at K, pump at K+2",
             drive.ctrl("ring_en", [(t_ring, 1)], "vdrv").rstrip(),
             drive.ctrl("buf_en", [(t_ring, 1)], "vdrv").rstrip(),
             drive.ctrl("div_run", [(t_rel, 1)], "vdrv").rstrip(),
             drive.ctrl("pfd_rstb", [(t_rel, 1)], "vdrv").rstrip(),
             drive.ctrl("cp_en", [(t_cp, 1)], "vdrv").rstrip(),
             "Xpll vdd 0 ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset div_run"
             " pfd_rstb outp outn fb lup ldn mulvane_pll",
             "Cl_outp outp 0 %g" % CLOAD,
             "Cl_outn outn 0 %g" % CLOAD,
             "* control voltage held on the filter's capacitors, as in standby",
             ".ic v(xpll.vctrl)=%.6f v(xpll.xlpf.c1)=%.6f" % (v0, v0),
             "* rshunt: 100 pA/V on each node, so that the dynamic nodes of the held dividers have",
             "* an operating point (the OSDI devices add no gmin); 40 pA at vctrl, against 40 uA.",
             "* chgtol, itl1: doc/notes/loop-timestep.md",
             OPTIONS,
             ".control",
             "tran %g %g 0 %g" % (tstep, tstop, tstep),
             "wrdata %s v(ref) v(fb) v(outp) i(Vdd) v(xpll.vctrl) v(ref_src) v(ring_en)" % out,
             "echo mulvane_run_complete",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def analyse(c, folder, out="loop.data", tstop=TSTOP):
    """Per-cycle phase errors, the last ten cycles' figures, and the driver's delay."""
    t, vref, vfb, vout, idd, vctrl, vsrc, ren = spice.read_wrdata(Path(folder) / out, 7)
    if t[-1] < tstop * 0.999:
        raise LoopError("loop run stopped at %.4g s of %.4g s" % (t[-1], tstop))
    half = c["vdd"] / 2
    r_all = measure.edges(t, vref, half)
    s_all = measure.edges(t, vsrc, half)
    if len(s_all) < K + 2 or len(r_all) < K + 2:
        raise LoopError("reference: %d pin edges" % len(r_all))
    drv = float(np.median(r_all[:len(s_all)] - s_all[:len(r_all)]))
    en_e = measure.edges(t, ren, half)
    if len(en_e) != 1:
        raise LoopError("ring_en pin rose %d times" % len(en_e))
    t_cq = float(en_e[0] - r_all[K - 4])             # ref pin to control pin, edge K-4
    f_e = measure.edges(t, vfb, half)
    t_rel = ctl_time(K)
    r_e = r_all[K + 1:]                                 # edges K+1 .. compared
    r_e = r_e[r_e < t[-1] - 1.5e-9]                    # each kept ref edge has its fb in the run
    f_e = f_e[f_e > t_rel]
    if len(f_e) < 1:
        raise LoopError("no fb edge after the divider's release")
    err = measure.phase_errors(r_e, f_e)
    if len(err) < 12:
        raise LoopError("only %d compared cycles" % len(err))
    last = err[-10:]
    t_from, t_to = r_e[-11], r_e[-1]
    o_e = measure.edges(t, vout, half)
    o_e = o_e[(o_e >= t_from) & (o_e <= t_to)]
    if len(o_e) < 100:
        raise LoopError("output: %d edges over the last ten reference cycles" % len(o_e))
    fout = (len(o_e) - 1) / (o_e[-1] - o_e[0])
    sel = (t >= t_from) & (t <= t_to)
    p = -np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * c["vdd"]
    vc = np.interp(r_e[:len(err)], t, vctrl)
    np.savetxt(Path(folder) / "phase_err.csv", np.column_stack([r_e[:len(err)], err, vc]),
               delimiter=",", header="t_ref_s,phase_err_s (fb lags positive),vctrl_v")
    return {"err": err, "t_ref": r_e[:len(err)], "vctrl": vc, "drv": drv, "t_cq": t_cq,
            "fout": fout, "power": p, "last": last}


# ---------------------------------------------------------------------------------------------
# 3. The model on the same sequence


PRE_CYCLES = 8                # Plant cycles with reg_en high before edge 0 (its vring settles;
                              # the deck starts with vring settled in its operating point)
R_PRESET_UNUSED = 1e3         # preset is low through the run: r_preset_ohm is not used


def plant_params(c, folder, fit, t_cq):
    """The Plant's parameters at this corner, for the band in use, from this bench's own runs.

    Ring curve: the fits' points in the band (vctrl, vring, f), in v_ring = v_ctrl + the mean
    regulator offset, as the model bench writes it. Through the model bench's fit functions, at
    this corner: the ring's start and the buffers' recovery at the start's control voltage
    (fit_start), the pump's Icp(v_ctrl) up and down, the detector's delays and reset overlap
    (benches/pump.py's decks, as fit_pump takes them), the regulator's pole at the start's
    control voltage (the model bench's shortened tone run), the dividers' delay (fit_divider), the filter's
    values from the netlist. Not fitted, because the run does not use them: the standby leakage
    (0: the pump is never parked during the run), the regulator's wake (reg_en is high
    throughout), the preset's source resistance (preset is low throughout). t_cq_s is the
    deck's own ref-pin-to-control-pin delay, measured in the transistor run.
    """
    from benches import model as mb
    from benches import pump, reg
    band, v0 = fit["band"], fit["v0"]
    pts = fit["points"]
    reg_off = float(np.mean([vr - v for v, vr, _ in pts]))
    rc = {str(band): {"vring": [v + reg_off for v, _, _ in pts], "f": [f for _, _, f in pts]}}
    start, recover, _ = mb.fit_start(c, folder, v0, band)
    bu, iu, _, _ = pump.ramp(c, +1)
    bd, idn, _, _ = pump.ramp(c, -1)
    ok = ~np.isnan(iu) & ~np.isnan(idn)
    if np.count_nonzero(ok) < 5:
        raise LoopError("pump ramps cover fewer than 5 bins in both directions")
    tau_w, t_pfd = mb.pfd_timing(c)
    _, _, overlap = pump.lock_run(c, "lock0", 0.0)
    if overlap is None:
        raise LoopError("no overlapping up/dn pulses in the pump's lock run")
    pm = {"icp_v": [float(x) for x in bu[ok]], "icp_up_a": [float(x) for x in iu[ok]],
          "icp_dn_a": [float(x) for x in idn[ok]], "i_leak_a": 0.0,
          "tau_w_s": tau_w, "t_pfd_s": t_pfd, "t_rst_s": float(overlap)}
    # the regulator's pole: the model bench's shortened tone run (fit_reg without its wake run)
    saved = {k: getattr(reg, k) for k in mb.REG_SHORT}
    try:
        for k, v in mb.REG_SHORT.items():
            setattr(reg, k, v)
        f_reg = reg.ring_run(c, round(v0, 4), band, Path(folder) / "reg")["bw"]
    finally:
        for k, v in saved.items():
            setattr(reg, k, v)
    d_div, _ = mb.fit_divider(c)
    p = mb._params(c, fit["vmid"], R_PRESET_UNUSED, reg_off, rc, pm, f_reg, None,
                   (start, recover), d_div)
    p["init_vctrl_v"] = v0
    p["t_cq_s"] = t_cq
    return p


def model_run(params, band, n_edges):
    """The Plant through the deck's sequence: (ref edge times, fb edge times), edge 0 at 0 s.

    PRE_CYCLES cycles with only reg_en high, then as the deck: ring_en = buf_en = 1 from edge 0
    (= K-4), div_run = pfd_rstb = 1 from edge K, cp_en = 1 from K+2, preset 0, band held, and
    every ref edge from K+1 on STEP earlier (ref_shift_s).
    """
    pl = mm.Plant(params, seed=0)
    ref, fb = [], []
    base = {"band": band, "nsel": mm.NSEL_N.index(N), "reg_en": 1, "preset": 0, "icp": 4}
    for j in range(-PRE_CYCLES, n_edges):
        ctl = dict(base, ring_en=int(j >= K - 4), buf_en=int(j >= K - 4),
                   div_run=int(j >= K), pfd_rstb=int(j >= K), cp_en=int(j >= K + 2))
        t_j = pl.t
        if j >= 0:
            ref.append(t_j)
        out = pl.cycle(ctl, ref_shift_s=-STEP if j + 1 >= K + 1 else 0.0)
        fb += [t_j + x for x in out["fb"]]
    t0 = PRE_CYCLES * pl.tref
    return np.array(ref) - t0, np.array(fb) - t0


def model_errors(params, band, n_cmp):
    """e_model(j), j = K+1 .. K+n_cmp: fb minus ref at each edge, paired as the deck's are."""
    ref, fb = model_run(params, band, K + 1 + n_cmp + 2)
    t_rel = K * TREF
    err = measure.phase_errors(ref[K + 1:K + 1 + n_cmp], fb[fb > t_rel])
    return err


def agreement_pct(e_model, e_tr, step=STEP):
    """model_err_pct: max over the compared edges of |e_model - e_tr|, in % of STEP.

    Both sequences start at ref edge K+1; they must hold the same number of edges."""
    e_model = np.asarray(e_model, float)
    e_tr = np.asarray(e_tr, float)
    if len(e_model) != len(e_tr) or len(e_tr) < 1:
        raise LoopError("model and transistors: %d and %d compared edges"
                        % (len(e_model), len(e_tr)))
    if not np.all(np.isfinite(e_model)) or not np.all(np.isfinite(e_tr)):
        raise LoopError("model or transistor errors not finite")
    return float(np.max(np.abs(e_model - e_tr)) / abs(step) * 100)


def main():
    c = spice.corner()
    folder = c["dir"]
    fit = fits(c, folder)
    spice.emit("vmid_v", fit["vmid"])
    spice.emit("band", fit["band"])
    spice.emit("vctrl_v", fit["v0"])
    spice.emit("start_freq_err_pct", (fit["f0"] / FTARGET - 1) * 100)
    spice.emit("kvco_ghz_v", fit["kvco"] / 1e9)

    # the model's block fits first (a failing fit shows before the long run), t_cq after it
    params = plant_params(c, folder, fit, mm.SCALARS["t_cq_s"][0])
    t_fits = spice.cpu_seconds()
    spice.run(deck(c, fit["band"], fit["v0"], TSTOP), folder, "loop")
    spice.emit("deck_cpu_s", spice.cpu_seconds() - t_fits, "%.1f")
    a = analyse(c, folder)
    spice.emit("ref_drv_ps", a["drv"] * 1e12)
    spice.emit("ctl_delay_ps", a["t_cq"] * 1e12)
    spice.emit("first_err_ps", a["err"][0] * 1e12)
    spice.emit("phase_err_ps", np.max(np.abs(a["last"])) * 1e12)
    spice.emit("phase_mean_ps", np.mean(a["last"]) * 1e12)
    spice.emit("fout_err_ppm", (a["fout"] / FTARGET - 1) * 1e6)
    spice.emit("power_mw", a["power"] * 1e3)
    params["t_cq_s"] = a["t_cq"]
    (Path(folder) / "plant.json").write_text(json.dumps(params, indent=1, sort_keys=True))
    e_model = model_errors(params, fit["band"], len(a["err"]))
    np.savetxt(Path(folder) / "phase_err.csv",
               np.column_stack([a["t_ref"], a["err"], a["vctrl"], e_model]), delimiter=",",
               header="t_ref_s,phase_err_s (fb lags positive),vctrl_v,model_err_s")
    spice.emit("model_first_err_ps", e_model[0] * 1e12)
    spice.emit("model_err_pct", agreement_pct(e_model, a["err"]))
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, LoopError,
            mm.ModelError) as e:
        print("loop bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
