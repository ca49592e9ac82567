"""Loop bench: the whole transistor PLL at N = 16, started near lock, run until settled.

Every analog block is the transistor subcircuit of analog/ (through $SIGNOFF_NETLIST and the
top analog/mulvane_pll.sp); the controls that the logic would drive come from sources through
kit inverters, as the logic's flip-flops would drive them. Steps, all at the bench's corner:
 1. preset: the band whose frequency at mid-window is nearest 4 GHz, and the control voltage
    giving 4 GHz in that band, from short regulator + ring + buffer runs (benches/vco.py);
 2. short runs of the whole deck with the pump off, which trim the control voltage to the
    ring's frequency in this deck (within 0.03 %) and time the ring's start so that the first
    comparison after the divider's release on a reference edge sees fb lag by 100 to 200 ps;
 3. the loop run: release the divider and the detector so that the first comparison sees fb
    lagging by PHASE0, enable the pump after that comparison, and run a fixed stop time at a
    fixed largest step (the run is bounded by step count, never by wall time).
Prints phase_err_ps (worst |ref-to-fb phase error| over the last ten reference cycles),
fout_err_ppm (mean output frequency over those cycles against 16 x 250 MHz), power_mw (mean
supply power of the PLL over those cycles, buffer and its 20 fF loads included) and the set-up
figures of the run (preset band and control voltage, the start's frequency error, the first
phase error). The loop filter is analog/lpf.sp as it stands (R = 2.0 kOhm, C1 = 100 pF,
C2 = 2.5 pF at tt).
"""
import sys
from pathlib import Path

import numpy as np

from model import measure, spice
from benches import drive, vco

FREF = 250e6
N = 16
NSEL = (1, 0)                 # nsel1 nsel0 = 10: divide by 8 after the /2, N = 16
FTARGET = N * FREF
PHASE0 = 150e-12              # first phase error, fb lagging (bench setting, 100..200 ps)
FTOL = 3e-4                   # free-running frequency at the start, within 0.03 % of 4 GHz
TSTEP = 2.5e-12               # largest step: 100 steps a 4 GHz cycle (5 ps stops with
                              # "timestep too small" when the buffers start to switch)
TSTOP = 150e-9               # release at ~9 ns, then ~35 reference cycles of settling
CLOAD = 20e-15                # the link's load on each output


def deck(c, band, v0, t_ring, t_rel, t_cpen, tstop, tstep=TSTEP, out="loop.data"):
    """The whole-PLL deck: preset band and control voltage, ring started at t_ring, divider and
    detector released at t_rel, pump enabled at t_cpen."""
    root = Path.cwd()
    b2, b1, b0 = (band >> 2) & 1, (band >> 1) & 1, band & 1
    lines = ["* Mulvane loop bench, corner %s" % c["corner"],
             spice.preamble(c).rstrip(),
             ".include %s" % (root / "analog/mulvane_pll.sp"),
             drive.kit_cells().rstrip(),
             "Vdd vdd 0 {vdd}",
             "* bench drivers on their own supply, so power_mw is the PLL's alone",
             "Vdrv vdrv 0 {vdd}",
             drive.clock("ref", 1 / FREF, delay=1e-9, vdd_net="vdrv").rstrip(),
             drive.ctrl("band2", b2, "vdrv").rstrip(),
             drive.ctrl("band1", b1, "vdrv").rstrip(),
             drive.ctrl("band0", b0, "vdrv").rstrip(),
             drive.ctrl("nsel1", NSEL[0], "vdrv").rstrip(),
             drive.ctrl("nsel0", NSEL[1], "vdrv").rstrip(),
             drive.ctrl("reg_en", 1, "vdrv").rstrip(),
             drive.ctrl("ring_en", [(t_ring, 1)], "vdrv").rstrip(),
             drive.ctrl("buf_en", [(t_ring, 1)], "vdrv").rstrip(),
             drive.ctrl("preset", 0, "vdrv").rstrip(),
             drive.ctrl("div_run", [(t_rel, 1)], "vdrv").rstrip(),
             drive.ctrl("pfd_rstb", [(t_rel, 1)], "vdrv").rstrip(),
             drive.ctrl("cp_en", [(t_cpen, 1)], "vdrv").rstrip(),
             "Xpll vdd 0 ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset div_run"
             " pfd_rstb outp outn fb lup ldn mulvane_pll",
             "Cl_outp outp 0 %g" % CLOAD,
             "Cl_outn outn 0 %g" % CLOAD,
             "* preset control voltage on the filter's capacitors",
             ".ic v(xpll.vctrl)=%.5f v(xpll.xlpf.c1)=%.5f" % (v0, v0),
             "* rshunt: 100 pA/V on each node, so that the dynamic nodes of the held dividers have",
             "* an operating point (the OSDI devices add no gmin); 40 pA at vctrl, against 40 uA.",
             "* chgtol, itl1: at fast the default charge tolerance stops trap with 'timestep too",
             "* small' at the ring's start (doc/notes/loop-timestep.md)",
             ".option method=trap chgtol=1e-17 itl1=500 rshunt=1e10",
             ".control",
             "tran %g %g 0 %g" % (tstep, tstop, tstep),
             "wrdata %s v(ref) v(fb) v(outp) i(Vdd)" % out,
             "echo mulvane_run_complete",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def preset(c, folder):
    """Band and control voltage for 4 GHz, from regulator + ring + buffer runs at this corner.

    From band 4 at mid-window, step one band at a time toward 4 GHz until the target lies
    between two bands, take the nearer, then a secant on the control voltage in that band.
    """
    vmid = 0.40
    f_mid = {}

    def f_at(v, band):
        return vco.freq(c, folder, v, band)[0]

    band = 4
    f_mid[band] = f_at(vmid, band)
    step = 1 if f_mid[band] < FTARGET else -1
    while 0 <= band + step <= 7:
        nxt = band + step
        f_mid[nxt] = f_at(vmid, nxt)
        if (f_mid[nxt] - FTARGET) * (f_mid[band] - FTARGET) <= 0:
            break
        band = nxt
    band = min(f_mid, key=lambda b: abs(f_mid[b] - FTARGET))
    v_a, f_a = vmid, f_mid[band]
    v_b = vmid + (0.03 if f_a < FTARGET else -0.03)
    f_b = f_at(v_b, band)
    for _ in range(3):
        v_n = v_b + (FTARGET - f_b) * (v_b - v_a) / (f_b - f_a)
        v_n = min(max(v_n, 0.28), 0.55)
        f_n = f_at(v_n, band)
        v_a, f_a, v_b, f_b = v_b, f_b, v_n, f_n
        if abs(f_n / FTARGET - 1) < 2e-3:
            break
    kvco = (f_b - f_a) / (v_b - v_a)
    return band, v_b, f_b, kvco


def main():
    c = spice.corner()
    folder = c["dir"]
    band, v0, f0, kvco = preset(c, folder)
    spice.emit("preset_band", band)
    spice.emit("preset_vctrl_v", v0)
    spice.emit("preset_freq_err_pct", (f0 / FTARGET - 1) * 100)
    spice.emit("kvco_preset_ghz_v", kvco / 1e9)
    if abs(f0 / FTARGET - 1) > 0.01:
        raise SystemExit("preset: no control voltage within 1 %% of 4 GHz (best %.4g Hz)" % f0)

    # 2. Short runs of the whole deck with the pump off (at most five): the ring runs free from
    # its operating point until the divider and detector are released 0.1 ns after ref edge k
    # (as the logic's flip-flop would). Each run measures the ring's frequency in this deck
    # (its loads differ from the regulator + ring bench's, ~0.2 % at tt) and the first phase
    # error (ref k+1 against the first fb edge, N ring periods after the release). The preset
    # control voltage is trimmed by the frequency error over the preset's Kvco, and the ring's
    # start moved by less than a period, until the frequency is within FTOL and fb lags by
    # 100 to 200 ps.
    tref0 = 1e-9 + drive.EDGE                      # source edge of ref; the pin is two cells later
    k = 2                                          # ref edge k: ~9 ns, ring running for 8 ns
    t_rel = tref0 + k / FREF + 0.1e-9
    pre_stop = t_rel + 2.5 / FREF
    half = c["vdd"] / 2
    t_ring = 0.3e-9                                # vring is settled in the operating point
    for attempt in range(5):
        spice.run(deck(c, band, v0, t_ring, t_rel, 1.0, pre_stop, out="pre.data"), folder,
                  "loop_pre%d" % attempt)
        t, vref, vfb, vout, idd = spice.read_wrdata(folder / "pre.data", 4)
        f_free = measure.frequency(t, vout, half, t_ring + 1.5e-9, t_rel)
        r_e = measure.edges(t, vref, half)
        f_e = measure.edges(t, vfb, half)
        f_e = f_e[f_e > t_rel]
        r_next = r_e[r_e > t_rel]
        if len(f_e) < 1 or len(r_next) < 1:
            raise SystemExit("pre-run: no fb edge after the divider's release")
        err0 = f_e[0] - r_next[0]
        ferr = f_free / FTARGET - 1
        if abs(ferr) <= FTOL and 100e-12 <= err0 <= 200e-12:
            break
        if abs(ferr) > FTOL:
            v0 -= ferr * FTARGET / kvco
        else:
            t_ring += (PHASE0 - err0) % (1 / f_free)
    else:
        raise SystemExit("pre-run: frequency error %.3g, first phase error %.4g s after five runs"
                         % (ferr, err0))
    spice.emit("start_vctrl_v", v0)
    spice.emit("start_freq_err_pct", ferr * 100)
    t_cpen = r_next[0] + 1e-9                      # after the first comparison

    # 3. the loop run
    spice.run(deck(c, band, v0, t_ring, t_rel, t_cpen, TSTOP), folder, "loop")
    t, vref, vfb, vout, idd = spice.read_wrdata(folder / "loop.data", 4)
    if t[-1] < TSTOP * 0.999:
        raise SystemExit("loop run stopped at %.4g s of %.4g s" % (t[-1], TSTOP))
    r_e = measure.edges(t, vref, half)
    f_e = measure.edges(t, vfb, half)
    r_e = r_e[(r_e > t_rel) & (r_e < t[-1] - 1.5e-9)]   # each kept ref edge has its fb in the run
    f_e = f_e[f_e > t_rel]
    err = measure.phase_errors(r_e, f_e)
    last = err[-10:]
    t_from = r_e[-11]
    t_to = r_e[-1]
    o_e = measure.edges(t, vout, half)
    o_e = o_e[(o_e >= t_from) & (o_e <= t_to)]
    if len(o_e) < 100:
        raise SystemExit("output: %d edges over the last ten reference cycles" % len(o_e))
    fout = (len(o_e) - 1) / (o_e[-1] - o_e[0])
    sel = (t >= t_from) & (t <= t_to)
    p = -np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * c["vdd"]
    np.savetxt(folder / "phase_err.csv", np.column_stack([r_e[:len(err)], err]),
               delimiter=",", header="t_ref_s,phase_err_s (fb lags positive)")
    spice.emit("phase0_ps", err[0] * 1e12)
    spice.emit("phase_err_ps", np.max(np.abs(last)) * 1e12)
    spice.emit("phase_mean_ps", np.mean(last) * 1e12)
    spice.emit("fout_err_ppm", (fout / FTARGET - 1) * 1e6)
    spice.emit("power_mw", p * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        print("loop bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
