# Mulvane random jitter at slow, by source (model/jitter.py): an estimate

ngspice has no periodic noise analysis, and its devices are silent in transient. Every figure
here is an estimate from simulated sensitivities and device noise, on the schematic
(transistors, ideal R and C with the corner's spread, estimated wire loads), never the jitter
of a noiseless run. The row: random jitter 10 kHz to 100 MHz, reference excluded, at most
4 ps rms at slow (stretch 3 ps); the model bench prints it as model.rj_ps.

## Method

At the lock point (the band the logic's search picks at slow's vmid, and the vctrl giving
N x fref; both passed in), in the regulator-and-ring deck of benches/vco.py (bias, regulator,
ring, both buffers into their loads, vctrl through the filter's R into C2):

- Ring. One transient, trap at 200 steps a cycle: the ring settles for 6 ns, 4 unkicked
  cycles follow, then 20 kicks of 0.1 fC (triangles of 4 ps base) on each of four nodes, one
  every 4 cycles, at phases spread over the cycle, then 10 kicks of 0.2 fC on p1 at every
  other phase (97 ns in all). Every edge of the eight outputs (both directions) from 1.2 cycles
  after a kick to the next kick is read; one least-squares fit (an offset per edge kind, a
  common period with a cubic drift, a step per kick) gives the lasting shift of each kick,
  h(phase) q. The two kick sizes must agree within 5 %.
  At 48 points of the unkicked cycle, each device of one stage of each load class is put in a
  fixture with its terminals at the transient's voltages, and .noise gives its drain-current
  PSD (white: the 10 GHz value; flicker: the excess at lower frequencies). The ring's
  free-running excess-time spectrum is
  S_x(f) = sum over sources [ <h^2 W> + <h sqrt(F(f))>^2 ] / (2 pi f)^2
  (white folds down from every harmonic; flicker comes up through the cycle mean of the
  effective ISF); Ro adds 4kT/R with h(out) - h(drain).
- Outputs taken as alike: p0, n0 drive the output buffer and p2, n2 the divider's buffer, the
  same buf cell, so the same input load (its own load is behind two stages); p1, n1, p3, n3
  drive only the next stage. Within a class the stages are the same devices on the same load,
  so their ISF and noise are one waveform shifted in time and their cycle means are equal. The
  ISF is taken on p0 and its drain d_p0 (buffer-loaded class) and on p1 and d_p1 (the other),
  and each class counts four times. Devices counted: the main inverter (drain behind Ro), the
  cross-coupled pair, the enable forcing devices (off), Ro. Not counted: the band switches
  (their noise reaches the output through a 0.25 to 1 fF capacitor, far above the switch's
  impedance at the first harmonics) and the buffers' own devices.
- Regulator. .noise of vring (not KLU) with the regulator on the ring's average load, a
  noiseless I0 + g (v - V0): I0 and V0 from the kicked run's unkicked cycles, and
  g = I0/V0 (1 + V0 Kvco / f), the slope of a load that draws a fixed charge a cycle per volt.
  As frequency noise through Kvco, high-passed by the loop.
- Filter R. 4kTR at the corner's temperature, to vctrl through Zc2/(R + Zc1 + Zc2), through
  the regulator's pole and Kvco, high-passed by the loop.
- Pump. .noise of the pump's output current at the lock vctrl with up and dn both on (the
  bias block feeding it). In lock the pump reaches vctrl only during the detector's up/dn
  overlap, about 50 ps at slow (doc/notes/pfd-timing.md, scratch deck), so 1.25 % of the
  cycle: the spectrum's floor is white and counts at that duty, the excess over it is slow and
  counts at the duty squared. Referred to the detector (Tref i / Icp) and low-passed by H/N.
  The caller may pass its own measured overlap (loop t_on).
- Dividers and PFD: a budget figure, not run: 0.2 ps rms of white timing noise on each
  reference edge (about fifteen kit gates at some 50 fs each), low-passed by H/N.

Shaping uses H/N from model/loop.py's response() on the parameters passed (or the caller's
own transfer). Each source is integrated from 10 kHz to 100 MHz; the sum is the root sum of
squares (sources uncorrelated).

## Figures at slow

Scratch command bench `signoff sim build/dev.toml jdev --corner slow` (not committed; it calls
estimate() with the values below), band 7, vctrl 0.3731 V (4.010 GHz in the kicked run),
Kvco 8.14 GHz/V (quadratic through vco.freq at 0.359, 0.369, 0.400 V, same corner), Icp
32.8 uA (pump bench at slow), R 2.4 kOhm, C1 120 pF, C2 3.0 pF, regulator pole 150 MHz,
N 16: |H/N| bandwidth 10.2 MHz, peaking 0.68 dB, phase margin 63 deg.

| source (ps rms, 10 kHz-100 MHz) | ring as built (18/24 fins, Ro 6 kOhm) | ring x 4 |
|---|---|---|
| ring | 5.29 | not run yet |
| regulator | 1.08 | |
| filter R | 1.25 | |
| pump | 0.21 | |
| dividers and PFD (budget, not run) | 0.06 | |
| root sum of squares | 5.54 | |
| ring L(1 MHz), free-running (dBc/Hz) | -76.2 | |
| ISF: 0.2 fC over 0.1 fC kicks | 1.035 | |
| ISF fit residual (fs rms) | 22 | |
| Ro share of the ring's white term | 41 % | |
| regulator noise at 10 MHz (nV/rtHz) | 5.44 | |
| CPU of the estimate (s, one thread) | 434 | |

Most of the ring's share lies between 1 and 100 MHz, where the loop's error transfer
1/(1 + G) peaks at 1.60 in power (detector delay and regulator pole; doc/notes/
jitter-ring-unscaled.md). Plot: doc/plots/phase_noise_slow.png (benches/plot_noise.py from the
estimate's JSON).

## The call (benches/model.py, at slow only)

    from model import jitter
    loop = dict(icp=..., r=..., c1=..., c2=..., kvco=..., n=16, f_reg=..., fref=250e6)
    # optional: t_on=<the pump bench's up/dn overlap, s>, response=<callable f -> H/N>
    j = jitter.estimate(c, folder / "jitter", band, vctrl, loop)
    for k in ("rj_ps", "ring_ps", "reg_ps", "r_ps", "pump_ps", "div_pfd_ps", "ring_l1mhz_dbc"):
        spice.emit(k, j[k])

estimate() raises jitter.JitterError (a spice.SpiceError) when a run fails or the ISF is not
linear within 5 %; it writes FOLDER/estimate.json, which benches/plot_noise.py turns into the
plot.

## Clock jitter extraction (model/measure.py clock_jitter)

From the edge times of a clock and its nominal period: the time-interval error against a fitted
line, its Hann-windowed spectrum, the rms over a band, and the worst phase-modulation line
(each sideband 20 log10(pi A / T) dBc for a line of peak excess time A). Tested on synthetic
clocks with planted tones in and out of the band, white timing noise, a frequency offset,
unequal lines in both orders, and garbled or short inputs (tests/test_jitter.py).
