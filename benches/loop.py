"""Loop bench: the whole transistor PLL at N = 16, started as the logic starts it after a wake,
with a step of the reference's phase, run until settled; then the model on the same sequence.

Every analog block is the transistor subcircuit of analog/ (through $SIGNOFF_NETLIST and the
top analog/mulvane_pll.sp). The controls that the logic drives are sources through kit
inverters (benches/drive.py), each with its source edge CTL_LAG after the reference pin's
rising crossing, as a flip-flop's clock-to-Q. Steps, all at the bench's corner:

 1. Fits (regulator + ring + buffer decks of benches/vco.py; vmid from a .op of its block):
    the band the logic's search takes at the corner's vmid (band_search_pick over the trial
    bands only), the control voltage giving 4.0 GHz in that band (secant), and Kvco there
    (+-10 mV).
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
                                 (4.0 GHz in that band), Kvco there (+-10 mV secant)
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
import sys
from pathlib import Path

import numpy as np

from model import measure, spice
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
TSTEP = 5e-12                 # largest step
TSTOP = 160e-9
OPTIONS = ".option method=trap chgtol=1e-17 itl1=500 rshunt=1e10"
CLOAD = 20e-15                # the link's load on each output
FIT_TOL = 1e-3                # secant: within 0.1 % of 4.0 GHz in the fits' deck
KVCO_DV = 0.010               # Kvco from vctrl +- 10 mV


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


def band_search_pick(f_of_band, n, f_ref=250e6, w=64):
    """The logic's band search (interfaces fixed for the logic: 'Band search'), in Python.

    Counts are floor(W f / (N fref)); trial band 4, then 4 +- 2, then +- 1 (count < W: slow, go
    higher; count >= W: go lower); the pick is the tried band with the least |count - W|, ties
    to the higher band. Returns (band, {band: count}).
    """
    counts = {}

    def count(b):
        if b not in counts:
            counts[b] = int(np.floor(w * f_of_band(b) / (n * f_ref)))
        return counts[b]

    b = 4
    for stride in (2, 1):
        b = b + stride if count(b) < w else b - stride
    count(b)
    best = min(counts, key=lambda x: (abs(counts[x] - w), -x))
    return best, counts


def fits(c, folder):
    """Band, control voltage and Kvco of the start, from regulator + ring + buffer decks."""
    vmid = vmid_level(c, folder)
    f_vmid = {}

    def f_band(b):
        if b not in f_vmid:
            f_vmid[b] = vco.freq(c, folder, vmid, b)[0]
        return f_vmid[b]

    try:
        from model.mulvane import band_search_pick as pick
        band = pick(f_band, N)
        band = band[0] if isinstance(band, tuple) else band
    except ImportError:
        band, _ = band_search_pick(f_band, N)
    curve = {vmid: f_vmid[band]}

    def f_at(v):
        if v not in curve:
            curve[v] = vco.freq(c, folder, v, band)[0]
        return curve[v]

    # secant on vctrl toward 4.0 GHz, from vmid
    v_a, f_a = vmid, f_at(vmid)
    v_b = vmid + (0.02 if f_a < FTARGET else -0.02)
    f_b = f_at(v_b)
    for _ in range(4):
        if abs(f_b / FTARGET - 1) < FIT_TOL:
            break
        if f_b == f_a:
            raise LoopError("band %d: frequency flat in vctrl" % band)
        v_n = v_b + (FTARGET - f_b) * (v_b - v_a) / (f_b - f_a)
        v_n = min(max(v_n, 0.25), 0.60)
        v_a, f_a, v_b, f_b = v_b, f_b, v_n, f_at(v_n)
    if abs(f_b / FTARGET - 1) > 0.01:
        raise LoopError("band %d: no control voltage within 1 %% of 4 GHz (best %.5g Hz at %.4f V)"
                        % (band, f_b, v_b))
    v0, f0 = v_b, f_b
    f_lo, f_hi = f_at(round(v0 - KVCO_DV, 6)), f_at(round(v0 + KVCO_DV, 6))
    kvco = (f_hi - f_lo) / (2 * KVCO_DV)
    return {"vmid": vmid, "band": band, "f_vmid": dict(f_vmid), "v0": v0, "f0": f0,
            "kvco": kvco, "curve": dict(sorted(curve.items()))}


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
             "wrdata %s v(ref) v(fb) v(outp) i(Vdd) v(xpll.vctrl) v(ref_src)" % out,
             "echo mulvane_run_complete",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def analyse(c, folder, out="loop.data", tstop=TSTOP):
    """Per-cycle phase errors, the last ten cycles' figures, and the driver's delay."""
    t, vref, vfb, vout, idd, vctrl, vsrc = spice.read_wrdata(Path(folder) / out, 6)
    if t[-1] < tstop * 0.999:
        raise LoopError("loop run stopped at %.4g s of %.4g s" % (t[-1], tstop))
    half = c["vdd"] / 2
    r_all = measure.edges(t, vref, half)
    s_all = measure.edges(t, vsrc, half)
    if len(s_all) < K + 2 or len(r_all) < K + 2:
        raise LoopError("reference: %d pin edges" % len(r_all))
    drv = float(np.median(r_all[:len(s_all)] - s_all[:len(r_all)]))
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
    return {"err": err, "t_ref": r_e[:len(err)], "vctrl": vc, "drv": drv,
            "fout": fout, "power": p, "last": last}


# ---------------------------------------------------------------------------------------------
# 3. The model on the same sequence (filled in with model/mulvane.py)


def model_errors(c, fit, n_cycles):
    """Per-cycle phase error of the model's Plant over the same sequence, or None if absent."""
    try:
        from model import mulvane  # noqa: F401
    except ImportError:
        return None
    raise LoopError("model comparison not wired yet")


def main():
    c = spice.corner()
    folder = c["dir"]
    fit = fits(c, folder)
    spice.emit("vmid_v", fit["vmid"])
    spice.emit("band", fit["band"])
    spice.emit("vctrl_v", fit["v0"])
    spice.emit("start_freq_err_pct", (fit["f0"] / FTARGET - 1) * 100)
    spice.emit("kvco_ghz_v", fit["kvco"] / 1e9)

    spice.run(deck(c, fit["band"], fit["v0"], TSTOP), folder, "loop")
    a = analyse(c, folder)
    spice.emit("ref_drv_ps", a["drv"] * 1e12)
    spice.emit("first_err_ps", a["err"][0] * 1e12)
    spice.emit("phase_err_ps", np.max(np.abs(a["last"])) * 1e12)
    spice.emit("phase_mean_ps", np.mean(a["last"]) * 1e12)
    spice.emit("fout_err_ppm", (a["fout"] / FTARGET - 1) * 1e6)
    spice.emit("power_mw", a["power"] * 1e3)
    e_model = model_errors(c, fit, len(a["err"]))
    if e_model is not None:
        m = min(len(e_model), len(a["err"]))
        spice.emit("model_err_pct", np.max(np.abs(e_model[:m] - a["err"][:m])) / STEP * 100)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, LoopError) as e:
        print("loop bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
