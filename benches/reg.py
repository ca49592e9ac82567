"""Regulator bench: the regulator loaded by the running ring; bias currents, wake, noise, vmid.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/reg.py) at one corner.
Prints, each as `name = number`:
  bw_mhz                 -3 dB bandwidth vctrl -> vring, worst over the runs RUNS: vctrl 0.30,
                         0.40, 0.50 V at the lowest band, 0.30 and 0.50 V at the highest (ring
                         running, transient multi-tone)          row regulator_bandwidth
  pm_deg                 phase margin of the regulator's own loop, worst, same runs
                                                                 row regulator_margin
  track_err_mv           worst static |vring - vctrl| (ring running), same runs
  cpu_s
With MULVANE_REG_EXTRA=1 (make reg-extra; no row reads these) it goes on to:
  ib_ua, ib_rfac_ua      bias current into the regulator's tail diode, and that times rfac
  ib_spread_pct          largest over smallest of the three outputs, less one (into their loads)
  bias_off_na            the bias block's supply current with en = 0 (.op)
  wake_ns                en rising (pin at vdd/2) to vring within 5 mV of vctrl for good,
                         ring held by ring_en = 0 as the control logic holds it; worst of
                         vctrl 0.30, 0.40, 0.50 V
  noise_nv_rthz          regulator output noise at 10 MHz (.noise on the ring's measured
                         small-signal load), worst level and band; the same linear deck's .ac
                         bandwidth and margin go to reg_runs.txt beside the transient ones
  vmid_v, vmid_rout_ohm  vmid reference with preset = 1: voltage, and output resistance from an
                         unloaded copy and one into 5 kOhm (.op)
  vmid_settle_ns         preset pin rising to vctrl within 1 mV of vmid's DC value for good, from
                         0 V, through the loop filter's preset gates into its C1 + C2
                         (102.5 pF * cfac): the filter (lpf) is a cell of this bench
  vmid_settle_plain_ns   the same into a plain 102.5 pF * cfac on vmid: the vmid block's share
  vmid_off_na            vmid's supply current with preset = 0
With MULVANE_STEPS=1 it prints instead the proof of its shortened ring runs (steps_proof()).

Method (doc/notes/reg-method.md). The ring's supply current is a train of edge pulses, not a
DC load, so the regulator is measured in transient with the ring running: fourteen small tones
(1 mV each, 40 MHz to 2.4 GHz, all whole multiples of 40 MHz) ride on vctrl; over a 25 ns
window (whole periods of every tone) a DFT at each tone gives H(f) = vring/vctrl, and the
ring's small-signal admittance Y(f) = i_ring/vring. The regulator is a unity-gain follower,
so H = T/(1 + T) and its own loop gain is T = H/(1 - H): the phase margin is 180 deg plus the
phase of T where |T| = 1. The noise run replaces the ring by its measured average load: a
noiseless current I0 + g (v - V0) with g = Re Y at the low tones and C from Im Y / w. The .ac
of that linear deck is no stand-in for the transient: it needs the transient's load, and its
bandwidth sits 1 to 6 MHz off (doc/notes/reg-cpu.md).

This bench's own ring runs (BENCH_RUN, doc/notes/reg-cpu.md): en high from the operating
point, the ring released at 1 ns, the tones from 3 ns, the window 14 to 39 ns, gear at a 5 ps
largest step with chgtol 1e-16 and trtol 10. The other benches' calls of ring_run keep the module's times
(T_RING ... T_W1, STEP, RING_OPTIONS), cut or not by the model bench's REG_SHORT.
"""
import math
import os
import sys

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import spice
from benches import drive

TONES_MHZ = (40, 80, 120, 200, 280, 400, 520, 600, 800, 1000, 1200, 1600, 2000, 2400)
TONE_MV = 1.0
# (vctrl, band) of the ring runs: the window's ends and middle at the lowest band (lightest
# load), its ends at the highest band (heaviest load)
RUNS = ((0.30, 0), (0.40, 0), (0.50, 0), (0.30, 7), (0.50, 7))
LEVELS = (0.30, 0.40, 0.50)          # control window: wake runs
T_EN = 1e-9                          # en source edge
T_WAKE_END = 40e-9                   # wake runs: ring held (ring_en = 0) up to here
WAKE_STEP = 20e-12
T_RING = 25e-9                       # ring runs: ring_en source edge
T_TONE = 27e-9                       # tones start after this (each from zero, staggered phases)
T_STAGGER = 3e-9                     # tone start times spread over this (seeded)
T_W0 = 40e-9                         # DFT window: 25 ns, whole periods of every tone
T_W1 = 65e-9
STEP = 5e-12                         # 50 steps a cycle at 4 GHz
WAKE_TOL = 5e-3
SEED = 7
RING_OPTIONS = "method=gear chgtol=1e-16"    # doc/notes/reg-trap-timestep.md
# The times above are the ring runs' defaults (the model, loop and ripple benches call ring_run
# with them, some cut by the model bench's REG_SHORT). This bench's own ring runs (BENCH_RUN)
# start with en high at the operating point, the regulator already settled on the held ring
# as it is 24 ns after its wake in the default run; the ring's release, the tones and the
# window then come 24 ns earlier than in the default run, each at the same time after the
# release and with the same phases: 41 ns a run instead of 65 (doc/notes/reg-cpu.md). The
# phases are kept because at fast the bandwidth read moves by up to 8 MHz with the window's
# place against them (609 to 621 MHz at 0.30 V band 0); settled: at slow (0.30 V, band 0) the
# figures move by 0.05 MHz and 0.02 deg for windows opening 11 to 19 ns after the release.
# The window opens 13 ns after the release (14 to 39 ns): at slow, 0.50 V, the bandwidth read
# is settled from 13 ns (116.7 / 118.7 / 120.0 / 120.5 / 120.3 / 120.0 MHz for windows opening
# 11 / 12 / 13 / 14 / 15 / 16 ns, one record). Same 5 ps largest step and chgtol 1e-16; the
# error control at trtol 10 (RING_OPTIONS: the default 7): 8 % fewer Newton iterations at fast,
# 0.30 V band 0, bandwidth +0.09 MHz. chgtol 3e-16 with trtol 10, chgtol 1e-15, trtol 20 or
# reltol 2e-3 stop on "timestep too small" at fast ("Regulator bench: CPU", second cut).
BENCH_RUN = {"en_at_op": True, "T_RING": 1e-9, "T_TONE": 3e-9, "T_W0": 14e-9, "T_W1": 39e-9,
             "OPTIONS": "method=gear chgtol=1e-16 trtol=10"}
# the proof (MULVANE_STEPS=1): this ring run (it sets the bandwidth row at tt) at BENCH_RUN and
# as the default run (65 ns, en rising at 1 ns, ring held to 25 ns), both at the 5 ps step
STEPS_RUN = (0.30, 7)


class BenchError(RuntimeError):
    """A measurement that can't give a trustworthy figure."""


def header(c):
    return ("* Mulvane regulator bench, corner %s\n" % c["corner"] + spice.preamble(c)
            + drive.kit_cells())


def bias_run(c, folder):
    """Operating point of the bias block feeding the real regulator and two diode stand-ins."""
    deck = header(c) + """
Vdd vdd 0 {vdd}
%s
Xbias vdd 0 en ib_cp ib_reg bias
* consumers: the regulator's own tail diode; the pump's input diode (4 fins, L = 84 nm) on ib_cp
Vm_reg ib_reg ib_reg_r 0
Xreg vdd 0 en ib_reg_r vctrl vring reg
Vc vctrl 0 0.40
Rld vring 0 {400*rfac}
Vm_cp ib_cp ib_cp_r 0
Nd_cp ib_cp_r ib_cp_r 0 0 nmos_lvt nfin=4 l=84n
* a second bias block, disabled, on its own supply: its static current with en = 0
%s
Vddo vddo 0 {vdd}
Xbias_o vddo 0 enoff ibo_cp ibo_reg bias
Ndo_cp ibo_cp ibo_cp 0 0 nmos_lvt nfin=4 l=84n
Ndo_reg ibo_reg ibo_reg 0 0 nmos_lvt nfin=2 l=42n
.control
op
let ib_reg = i(vm_reg)
let ib_cp = i(vm_cp)
let ib_off = -i(vddo)
print ib_reg ib_cp ib_off
echo mulvane_run_complete
.endc
.end
""" % (drive.ctrl("en", 1), drive.ctrl("enoff", 0))
    m = spice.run(deck, folder, "bias_op", ("ib_reg", "ib_cp", "ib_off"))
    return m["ib_reg"], m["ib_cp"], m["ib_off"]


def run_timing(run=None):
    """A ring run's times and step: the module's T_RING, T_TONE, T_W0, T_W1 and STEP as they
    are at the call, en rising at T_EN, overridden by the keys of RUN (e.g. BENCH_RUN)."""
    tm = {"en_at_op": False, "T_RING": T_RING, "T_TONE": T_TONE, "T_W0": T_W0, "T_W1": T_W1,
          "STEP": STEP, "OPTIONS": RING_OPTIONS}
    for k, v in (run or {}).items():
        if k not in tm:
            raise BenchError("unknown ring-run setting %r" % k)
        tm[k] = v
    return tm


def tone_sources(node_from, node_to, t_tone=None):
    """Series SIN sources, one per tone; each starts from zero at its own delay after T_TONE
    (or T_TONE given), spread over a period or T_STAGGER (fixed seed), so the tones do not all
    peak together."""
    rng = np.random.default_rng(SEED)
    t_tone = T_TONE if t_tone is None else t_tone
    lines, prev = [], node_from
    for k, f in enumerate(TONES_MHZ):
        f = f * 1e6
        td = t_tone + rng.uniform(0, min(1.0 / f, T_STAGGER))
        nxt = node_to if k == len(TONES_MHZ) - 1 else "tn%d" % k
        lines.append("Vt%d %s %s SIN(0 %g %g %g)" % (k, nxt, prev, TONE_MV * 1e-3, f, td))
        prev = nxt
    return "\n".join(lines)


def ring_deck(c, level, band, wake=False, run=None, wake_end=None):
    """Bias, regulator, ring and its buffers. WAKE: the ring stays held (ring_en = 0) and no
    tones ride on vctrl, up to WAKE_END (default T_WAKE_END); else ring_en rises at T_RING and
    the tones follow.
    RUN: the ring run's times and step (run_timing()); with en_at_op, en is high from the
    operating point on."""
    bits = [(band >> 2) & 1, (band >> 1) & 1, band & 1]
    tm = run_timing(run)
    en = drive.ctrl("en", [(0, 0), (T_EN, 1)])
    if wake:
        ring_en, tones = drive.ctrl("ring_en", 0), "Vt0 vcs vc0 0"
        stop, step = wake_end or T_WAKE_END, WAKE_STEP
    else:
        if tm["en_at_op"]:
            en = drive.ctrl("en", 1)
        ring_en = drive.ctrl("ring_en", [(0, 0), (tm["T_RING"], 1)])
        tones, stop, step = tone_sources("vc0", "vcs", tm["T_TONE"]), tm["T_W1"], tm["STEP"]
    return header(c) + """
Vdd vdd 0 {vdd}
%s%s%s%s%s
Xbias vdd 0 en ib_cp ib_reg bias
Nd_cp ib_cp ib_cp 0 0 nmos_lvt nfin=4 l=84n
* vctrl: DC level plus tones, through the filter's low source impedance (~100 Ohm)
Vc vc0 0 %g
%s
Rc vcs vctrl {100*rfac}
Xreg vdd 0 en ib_reg vctrl vring reg
* ring current is measured between the regulator's pin and the ring
Vam vring vring_r 0
Xring vdd vring_r 0 ring_en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 ring
* next stages: the output buffer into 20 fF, the divider's buffer into the divider's clock pin;
* their en is ring_en, as the logic releases buf_en with ring_en (a buffer enabled beside a
* held ring rests at its switching point: doc/notes/reg-bench-buffer-en.md)
Xbout vdd 0 ring_en p0 n0 outp outn buf
Xbdiv vdd 0 ring_en p2 n2 dclk dclkb buf
Cop outp 0 {20f*cfac}
Con outn 0 {20f*cfac}
Cdp dclk 0 {1f*cfac}
Cdn dclkb 0 {1f*cfac}
* the Q buffer on p2/n2 and the dummy on p0/n0, each into 20 fF, as in the top level
Xbq vdd 0 ring_en p2 n2 outq outqn buf
Xbdum vdd 0 ring_en p0 n0 dmp dmn buf
Coq outq 0 {20f*cfac}
Coqn outqn 0 {20f*cfac}
Cdmp dmp 0 {20f*cfac}
Cdmn dmn 0 {20f*cfac}
.option %s
.control
tran %g %g 0 %g
linearize v(en) v(vring) v(vctrl) i(vam)
wrdata ring.dat v(en) v(vring) v(vctrl) i(vam)
echo mulvane_run_complete
.endc
.end
""" % (en, ring_en,
       drive.ctrl("band2", bits[0]), drive.ctrl("band1", bits[1]), drive.ctrl("band0", bits[2]),
       level, tones, RING_OPTIONS if wake else tm["OPTIONS"], step, stop, step)


def dft(t, x, f):
    """Complex amplitude of X at frequency F over the whole record (uniform T)."""
    return 2.0 / len(x) * np.sum(x * np.exp(-2j * math.pi * f * t))


def crossing(f, y, level):
    """First F where Y (> 0) falls through LEVEL, interpolated in log Y against log F (exact for
    a power law); None if it never does."""
    if np.any(np.asarray(y) <= 0) or level <= 0:
        raise BenchError("crossing needs positive magnitudes")
    for k in range(1, len(f)):
        if y[k - 1] >= level > y[k]:
            a = math.log(y[k - 1] / level) / math.log(y[k - 1] / y[k])
            return math.exp(math.log(f[k - 1]) + a * (math.log(f[k]) - math.log(f[k - 1])))
    return None


def rising_edge(t, v, level):
    """Time where V rises through LEVEL (linear interpolation); exactly one such edge, else an error."""
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if len(up) != 1:
        raise BenchError("expected one rising edge through %g, found %d" % (level, len(up)))
    k = up[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def settle_time(t, err, tol, t0, t1):
    """Time from T0 until |ERR| stays within TOL up to T1 (the first sample after the last one
    outside). An ERR still outside TOL at T1 can't give a settling time: an error."""
    m = (t >= t0) & (t <= t1)
    tw, ew = t[m], np.abs(err[m])
    if len(tw) < 2:
        raise BenchError("no samples between %g and %g s" % (t0, t1))
    if ew[-1] > tol:
        raise BenchError("not within %g of its final value at %g s (off by %g)" % (tol, tw[-1], ew[-1]))
    out = np.nonzero(ew > tol)[0]
    return (tw[out[-1] + 1] - t0) if len(out) else 0.0


def loop_figures(f, h):
    """-3 dB bandwidth of H, and phase margin from T = H / (1 - H) where |T| crosses 1."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    mag = np.abs(h) / abs(h[0])
    bw = crossing(f, mag, 1 / math.sqrt(2))
    if bw is None:
        raise BenchError("|H| never falls 3 dB below its low-frequency value up to %g MHz"
                         % (f[-1] / 1e6))
    t = h / (1 - h)
    tm = np.abs(t)
    if tm[0] < 1:
        raise BenchError("loop gain below 1 at the lowest tone: not a working follower")
    fx = crossing(f, tm, 1.0)
    if fx is None:
        raise BenchError("loop gain never crosses 1 up to %g MHz" % (f[-1] / 1e6))
    # phase of T at the crossover, from the two tones around it only (at low frequency
    # 1 - H is small and its phase is noise). A loop gain's phase there lies in (-360, 0]:
    # a wrapped positive angle is a phase beyond -180 deg, i.e. a negative margin.
    k = int(np.searchsorted(f, fx))
    p0 = np.angle(t[k - 1])
    p1 = p0 + np.angle(t[k] / t[k - 1])
    a = (math.log(fx) - math.log(f[k - 1])) / (math.log(f[k]) - math.log(f[k - 1]))
    phx = math.degrees(p0 + a * (p1 - p0))
    if phx > 0:
        phx -= 360.0
    pm = 180.0 + phx
    return bw, pm, fx


def wake_run(c, level, folder, t_end=None):
    """en pin rising through vdd/2 to |vring - vctrl| <= 5 mV for good, ring held, in a run to
    T_END (default T_WAKE_END)."""
    t_end = t_end or T_WAKE_END
    name = "wake_v%03d" % round(level * 1000)
    sub = folder / name
    spice.run(ring_deck(c, level, 0, wake=True, wake_end=t_end), sub, name)
    t, v_en, v_ring, v_ctrl, _ = spice.read_wrdata(sub / "ring.dat", 4)
    if t[-1] < t_end - 2 * WAKE_STEP:
        raise BenchError("%s: run stopped at %g s" % (name, t[-1]))
    try:
        t_en = rising_edge(t, v_en, c["vdd"] / 2)
        return settle_time(t, v_ring - v_ctrl, WAKE_TOL, t_en, t_end)
    except BenchError as e:
        raise BenchError("%s: %s" % (name, e))


def ring_run(c, level, band, folder, run=None):
    """Ring running, tones on vctrl: bandwidth, margin, tracking and the ring's load. RUN: the
    run's times and step (run_timing(); None: the module's, as the other benches use them)."""
    name = "ring_v%03d_b%d" % (round(level * 1000), band)
    sub = folder / name
    spice.run(ring_deck(c, level, band, run=run), sub, name)
    return ring_figures(sub / "ring.dat", name, level, band, run=run)


def ring_figures(path, name, level, band, run=None):
    """Bandwidth, margin, tracking and the ring's average load from a ring run's waveforms.

    The window's samples are picked on the grid (half a step either side of its ends): a
    window one sample long or short is not whole periods of the tones, and vctrl's DC level
    (0.3 to 0.5 V, 0.12 mV a sample at 5 ps) then leaks into every tone."""
    tm = run_timing(run)
    t_w0, t_w1, step = tm["T_W0"], tm["T_W1"], tm["STEP"]
    t, _, v_ring, v_ctrl, i_ring = spice.read_wrdata(path, 4)
    if t[-1] < t_w1 - 2 * step:
        raise BenchError("%s: run stopped at %g s" % (name, t[-1]))
    w = (t >= t_w0 - step / 2) & (t < t_w1 - step / 2)
    tw, vr, vc, ir = t[w], v_ring[w], v_ctrl[w], i_ring[w]
    if len(tw) != round((t_w1 - t_w0) / step):
        raise BenchError("%s: window holds %d samples, not a uniform %g s grid"
                         % (name, len(tw), step))
    track = np.mean(vr) - np.mean(vc)
    f = np.array(TONES_MHZ) * 1e6
    xc = np.array([dft(tw, vc, fk) for fk in f])
    xr = np.array([dft(tw, vr, fk) for fk in f])
    xi = np.array([dft(tw, ir, fk) for fk in f])
    if np.any(np.abs(xc) < 0.5 * TONE_MV * 1e-3):
        raise BenchError("%s: a tone is missing on vctrl" % name)
    h = xr / xc
    y = xi / xr
    try:
        bw, pm, fx = loop_figures(f, h)
    except BenchError as e:
        raise BenchError("%s: %s" % (name, e))
    low = f <= 80e6
    mid = (f >= 100e6) & (f <= 1000e6)
    g_load = float(np.mean(y[low].real))
    c_load = float(np.sum(y[mid].imag * 2 * math.pi * f[mid]) / np.sum((2 * math.pi * f[mid]) ** 2))
    return dict(name=name, level=level, band=band, track=track, bw=bw, pm=pm, fx=fx,
                i0=float(np.mean(ir)), v0=float(np.mean(vr)), g=g_load, c=c_load)


def noise_run(c, r, folder):
    """.noise of the regulator on the ring's measured load; returns (nV/rtHz at 10 MHz, ac bw, ac pm)."""
    name = "noise_" + r["name"]
    deck = header(c) + """
Vdd vdd 0 {vdd}
%s
Xbias vdd 0 en ib_cp ib_reg bias
Nd_cp ib_cp ib_cp 0 0 nmos_lvt nfin=4 l=84n
* source: the filter's impedance, kept noiseless so that only the regulator's noise is counted
Vc vcs 0 %g AC 1
Rc vcs vctrl {100*rfac} noisy=0
Xreg vdd 0 en ib_reg vctrl vring reg
* the running ring's measured small-signal load: I0 + g (v - V0) and C, noiseless elements
Vref0 vref0 0 %g
Iload vring 0 %g
Gload vring 0 vring vref0 %g
Cload vring 0 %g
.control
ac dec 40 1e6 1e10
let h = v(vring)/v(vctrl)
wrdata ac.dat real(h) imag(h)
noise v(vring) Vc dec 20 1e6 1e9
setplot noise1
wrdata noise.dat onoise_spectrum
echo mulvane_run_complete
.endc
.end
""" % (drive.ctrl("en", 1), r["level"], r["v0"], r["i0"], r["g"], max(r["c"], 0.0))
    sub = folder / name
    spice.run(deck, sub, name)
    fa, hr, hi = spice.read_wrdata(sub / "ac.dat", 2)
    bw, pm, _ = loop_figures(fa, hr + 1j * hi)
    fn, sn = spice.read_wrdata(sub / "noise.dat", 1)
    n10 = float(np.exp(np.interp(math.log(10e6), np.log(fn), np.log(sn))))
    return n10 * 1e9, bw, pm


T_PRESET = 20e-9                     # preset source edge
T_PRESET_OFF = 9500e-9               # preset released: the off current is read after it
T_VMID_END = 9600e-9
SETTLE_TOL = 1e-3


def vmid_runs(c, folder):
    """vmid: output voltage and resistance (DC, preset = 1); settling of vctrl from 0 V through
    the loop filter's preset gates into its C1 + C2; vmid's supply current with preset = 0."""
    deck = header(c) + """
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
%s
* two copies: one unloaded, one into 5 kOhm; the output resistance is (v_open / v_load - 1) * 5k
Xvmid vddm 0 preset vmid vmid
Xvmid_l vddm 0 preset vmid_l vmid
Rl vmid_l 0 5k
.control
op
let vmid_v = v(vmid)
let vmid_rout = (v(vmid) / v(vmid_l) - 1) * 5k
print vmid_v vmid_rout
echo mulvane_run_complete
.endc
.end
""" % drive.ctrl("preset", 1, vdd_net="vdd")
    m = spice.run(deck, folder / "vmid", "vmid_dc", ("vmid_rout", "vmid_v"))
    v_final, rout = m["vmid_v"], m["vmid_rout"]
    if not (0.2 < v_final < 0.6 and 0 < rout < 1e5):
        raise BenchError("vmid DC result out of any sense: %g V, %g Ohm" % (v_final, rout))
    settle, i_off = vmid_settle(c, folder, v_final, through_filter=True)
    settle_plain, _ = vmid_settle(c, folder, v_final, through_filter=False)
    return {"vmid_v": v_final, "vmid_rout_ohm": rout, "vmid_settle_ns": settle * 1e9,
            "vmid_settle_plain_ns": settle_plain * 1e9, "vmid_off_na": i_off * 1e9}


def vmid_settle(c, folder, v_final, through_filter):
    """Preset pin rising to the loaded node within 1 mV of V_FINAL for good, from 0 V; and the
    vmid block's supply current after preset falls. THROUGH_FILTER: the node is vctrl behind the
    loop filter's preset gates (C1 + C2 inside lpf); else a plain 102.5 pF * cfac on vmid."""
    if through_filter:
        name = "vmid_settle"
        load = """* the loop filter (C1 + C2 = 102.5 pF * cfac) through its own preset gates, as in the top level
Xlpf vddm 0 vctrl preset vmid lpf
Cw_vmid vmid 0 {cwire}
.ic v(vmid)=0 v(vctrl)=0 v(xlpf.c1)=0"""
    else:
        name = "vmid_settle_plain"
        load = """* a plain 102.5 pF * cfac (C1 + C2) on vmid: the vmid block's own share of the settling
Cf vmid 0 {102.5p*cfac}
Vprobe vmid vctrl 0
.ic v(vmid)=0"""
    deck = header(c) + """
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
%s
Xvmid vddm 0 preset vmid vmid
%s
.option method=gear chgtol=1e-17
.control
tran 0.1n %g 0 0.5n
linearize v(preset) v(vctrl) i(vddm)
wrdata vmid.dat v(preset) v(vctrl) i(vddm)
echo mulvane_run_complete
.endc
.end
""" % (drive.ctrl("preset", [(0, 0), (T_PRESET, 1), (T_PRESET_OFF, 0)], vdd_net="vdd"),
       load, T_VMID_END)
    sub = folder / name
    spice.run(deck, sub, name)
    t, v_p, v_m, i_m = spice.read_wrdata(sub / "vmid.dat", 3)
    if t[-1] < T_VMID_END * 0.999:
        raise BenchError("%s: run stopped at %g s" % (name, t[-1]))
    try:
        t_on = rising_edge(t, v_p, c["vdd"] / 2)
        if abs(v_m[t < T_PRESET_OFF][-1] - v_final) > 0.2 * SETTLE_TOL:
            raise BenchError("%.2f mV from vmid's DC value when preset ends"
                             % (abs(v_m[t < T_PRESET_OFF][-1] - v_final) * 1e3))
        settle = settle_time(t, v_m - v_final, SETTLE_TOL, t_on, T_PRESET_OFF)
    except BenchError as e:
        raise BenchError("%s: %s" % (name, e))
    off = t > T_VMID_END - 50e-9
    return settle, float(np.mean(np.abs(i_m[off])))


def steps_proof(c, folder):
    """MULVANE_STEPS=1: the proof instead of the rows. STEPS_RUN's ring run as this bench runs it
    (BENCH_RUN: from the operating point, 41 ns; new) and as the default run (65 ns; old), at
    the same step and options; prints steps_<figure>_new / _old and steps_ring_new_ps / _old_ps."""
    level, band = STEPS_RUN
    for which, run in (("new", BENCH_RUN), ("old", None)):
        r = ring_run(c, level, band, folder / ("steps_" + which), run=run)
        tm = run_timing(run)
        spice.emit("steps_bw_mhz_" + which, r["bw"] / 1e6)
        spice.emit("steps_pm_deg_" + which, r["pm"])
        spice.emit("steps_track_err_mv_" + which, abs(r["track"]) * 1e3)
        spice.emit("steps_ring_%s_ps" % which, tm["STEP"] * 1e12)
        spice.emit("steps_ring_%s_stop_ns" % which, tm["T_W1"] * 1e9)
    spice.emit_cpu()


def run_line(r):
    return ("%s: track %+.2f mV, bw %.0f MHz, pm %.1f deg (|T|=1 at %.0f MHz), ring %.4f mA at"
            " %.4f V, g %.3f mS, C %.3f pF"
            % (r["name"], r["track"] * 1e3, r["bw"] / 1e6, r["pm"], r["fx"] / 1e6,
               r["i0"] * 1e3, r["v0"], r["g"] * 1e3, r["c"] * 1e12))


def main():
    c = spice.corner()
    folder = c["dir"]
    if os.environ.get("MULVANE_STEPS") == "1":
        steps_proof(c, folder)
        return
    extra = os.environ.get("MULVANE_REG_EXTRA") == "1"
    runs = [ring_run(c, level, band, folder, run=BENCH_RUN) for level, band in RUNS]
    log = [run_line(r) for r in runs]
    spice.emit("bw_mhz", min(r["bw"] for r in runs) / 1e6)
    spice.emit("pm_deg", min(r["pm"] for r in runs))
    spice.emit("track_err_mv", max(abs(r["track"]) for r in runs) * 1e3)
    if extra:
        # the figures no row reads (make reg-extra): bias, wake, noise and vmid
        i_reg, i_cp, i_off = bias_run(c, folder / "bias")
        if not (i_reg > 0 and i_cp > 0):
            raise BenchError("bias currents not all flowing: %g %g" % (i_reg, i_cp))
        spice.emit("ib_ua", i_reg * 1e6)
        spice.emit("ib_rfac_ua", i_reg * 1e6 * c["rfac"])
        spice.emit("ib_spread_pct", (max(i_reg, i_cp) / min(i_reg, i_cp) - 1) * 100)
        spice.emit("bias_off_na", i_off * 1e9)
        wakes = [wake_run(c, level, folder) for level in LEVELS]
        log += ["wake at vctrl %.2f V: %.2f ns" % (lv, w * 1e9) for lv, w in zip(LEVELS, wakes)]
        noise = []
        for r in runs:
            n10, bw_ac, pm_ac = noise_run(c, r, folder)
            noise.append(n10)
            log.append("noise_%s: ac bw %.0f MHz, pm %.1f deg, noise %.2f nV/rtHz"
                       % (r["name"], bw_ac / 1e6, pm_ac, n10))
        spice.emit("wake_ns", max(wakes) * 1e9)
        spice.emit("noise_nv_rthz", max(noise))
        for k, v in vmid_runs(c, folder).items():
            spice.emit(k, v)
    (folder / "reg_runs.txt").write_text("\n".join(log) + "\n")
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, BenchError, ValueError) as e:
        sys.stderr.write("reg bench failed: %s\n" % e)
        sys.exit(1)
