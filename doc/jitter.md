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
  cycles follow, then 16 kicks of 0.1 fC (triangles of 4 ps base) on each of four nodes, one
  every 4 cycles, at phases spread over the cycle; on p1, at every other phase of the first
  eight, a 0.2 fC kick and one more 0.1 fC kick follow at the same phase (79 ns in all; 87 ns
  with the eight such pairs run before the model bench's CPU cut, doc/notes/model-cpu.md). Every edge of the eight
  outputs (both directions) from 1.2 cycles after a kick to the next kick is read; one
  least-squares fit (an offset per edge kind, a common period with a cubic drift, a step per
  kick) gives the lasting shift of each kick, h(phase) q. The two kick sizes must agree within
  5 % (each 0.2 fC kick against the mean of the two 0.1 fC kicks around it).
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

### On the final netlists (the ring width-scaled by 4, as merged)

Scratch command benches (not committed) calling estimate() with the model bench's lock point
and loop figures at slow, on commit 0af18e1 (the netlists of the main line as merged, with
model/jitter.py as it then stood), 2026-12-21: `signoff sim build/dev.toml jk16 --corner slow`
with 16 kicks a node and 8 of the second size (the plan now), and `signoff sim build/dev.toml
jfin --corner slow` with the earlier 20 and 10. Lock point band 7, vctrl 0.3954 V, Kvco
6.02 GHz/V; loop Icp 32.8 uA, R 2.4 kOhm, C1 120 pF, C2 3 pF, regulator pole 184 MHz, N 16,
shaping by model/loop.py's response() on these figures (the model bench passes the model's own
measured transfer instead), pump conduction 50 ps (default).

| figure | 16 kicks a node (plan now) | 20 kicks a node |
|---|---|---|
| ring (ps rms, 10 kHz-100 MHz) | 2.79 | 2.80 |
| regulator | 0.88 | 0.88 |
| filter R | 1.05 | 1.05 |
| pump | 0.18 | 0.18 |
| dividers and PFD (budget, not run) | 0.05 | 0.05 |
| root sum of squares (rj_ps) | 3.12 (3.1176) | 3.12 (3.1223) |
| ring L(1 MHz), free-running (dBc/Hz) | -82.6 | -82.6 |
| ring frequency in the kicked run (GHz) | 4.0037 | 4.0036 |
| ISF: 0.2 fC over 0.1 fC kicks | 0.984 | 0.967 |
| ISF fit residual (fs rms) | 5.4 | 5.4 |
| Ro share of the ring's white term | 39 % | 39 % |
| ring supply current (uA) | 240 | 240 |
| regulator noise at 10 MHz (nV/rtHz) | 5.39 | 5.39 |
| CPU of the estimate (s, one thread, machine shared by other runs) | 856 | 1055 |

The model bench's run at slow on commit 7d49b64 stopped in the ISF fit ("edge series 0 skips
or repeats a cycle"): it ran the estimate as it stood before the fit was mended for the
width-scaled ring (design note "the model bench at slow stopped in the ISF fit on the final
netlists"). The row (4 ps) is met by 0.9 ps; the
stretch (3 ps) is not. With 20 kicks a node the CPU time was over the 15 minutes planned (the
107 ns ISF transient of the x4 deck, on a machine loaded by other runs); 16 kicks a node move
rj_ps by 0.15 % and bring it to 856 s. The model
bench's own run at slow (`signoff sim signoff/mulvane.toml model --corner slow`) has not
been run again since the mend reached the main line. Plot: doc/plots/phase_noise_slow.png, drawn from the model bench at slow in the whole run of
.ci/run on 82e2d4a (2026-12-24).

### Earlier: the ring before its scaling, and a preview of the scaled ring

Scratch command benches (not committed; each calls estimate() with the values below):
`signoff sim build/dev.toml jdev --corner slow` on the ring in this branch, and
`signoff sim build/dev.toml j4 --corner slow` on a preview of the ring width-scaled by 4 (the
ring branch's cells, not yet in main, through a scratch netlist). Loop for both: Icp 32.8 uA
(pump bench at slow), R 2.4 kOhm, C1 120 pF, C2 3.0 pF (2.0 k, 100 p, 2.5 p times rfac, cfac),
regulator pole 150 MHz, N 16. Lock points, band 7 both: the ring as built at vctrl 0.3731 V,
Kvco 8.14 GHz/V (quadratic through vco.freq at 0.359, 0.369, 0.400 V); the x4 ring at
0.3960 V, Kvco 6.06 GHz/V (through 0.37, 0.39, 0.41 V); same corner.

| figure | ring as built (18/24 fins, Ro 6 kOhm) |
|---|---|
| loop: |H/N| bandwidth (MHz), peaking (dB), phase margin (deg) | 10.2, 0.68, 63 |
| ring (ps rms, 10 kHz-100 MHz) | 5.41 |
| regulator | 1.08 |
| filter R | 1.25 |
| pump | 0.21 |
| dividers and PFD (budget, not run) | 0.06 |
| root sum of squares (rj_ps) | 5.66 |
| ring L(1 MHz), free-running (dBc/Hz) | -76.0 |
| ring frequency in the kicked run (GHz) | 4.0095 |
| ISF: 0.2 fC over 0.1 fC kicks | 0.985 |
| ISF fit residual (fs rms) | 17 |
| Ro share of the ring's white term | 39 % |
| ring supply current (uA) | 54.6 |
| regulator noise at 10 MHz (nV/rtHz) | 5.44 |
| CPU of the estimate (s, one thread) | 514 |

The column for the ring as built is from the kick plan before the last change of the
linearity kicks (each 0.2 fC kick then followed one 0.1 fC kick; 97 ns). The ring width-scaled
by 4, preview of the ring branch's cells (the same scaling has since reached main), band 7,
vctrl 0.3960 V, Kvco 6.06 GHz/V, with the present plan (107 ns), scratch command bench
`signoff sim build/dev.toml j4 --corner slow`:

| figure | ring x 4 (preview) |
|---|---|
| loop: |H/N| bandwidth (MHz), peaking (dB), phase margin (deg) | 7.1, 0.83, 67 |
| ring (ps rms, 10 kHz-100 MHz) | 2.80 |
| regulator | 0.88 |
| filter R | 1.06 |
| pump | 0.18 |
| dividers and PFD (budget, not run) | 0.05 |
| root sum of squares (rj_ps) | 3.12 |
| ring L(1 MHz), free-running (dBc/Hz) | -82.6 |
| ring frequency in the kicked run (GHz) | 4.0074 |
| ISF: 0.2 fC over 0.1 fC kicks | 0.978 |
| ISF fit residual (fs rms) | 5.4 |
| Ro share of the ring's white term | 39 % |
| ring supply current (uA) | 241 |
| regulator noise at 10 MHz (nV/rtHz) | 5.39 |
| CPU of the estimate (s, one thread, machine shared by other runs) | 1146 |

The x4 ring's L(1 MHz) is 6.6 dB under the ring as built (1/k of the noise power is 6.0 dB).
At the lower bandwidth the x4 Kvco gives (7.1 MHz), the ring keeps 2.80 ps: the row (4 ps)
is met by 0.9 ps, the stretch (3 ps) is not. The CPU time is over the 15 minutes planned
(the ISF transient of the x4 deck under a loaded machine); not yet measured on an idle one.

A run of the present plan on the x4 ring at the unscaled ring's lock point (vctrl 0.3731 V;
the ring ran at 3.848 GHz, 3.8 % slow of 4 GHz) was refused by the linearity check at -80 %:
each 4-cycle slot slipped 0.16 cycle from the planned phase, so the two bracketing kicks lay
far either side of the 0.2 fC one. The kicked run now refuses a ring more
than 0.5 % off N fref as "not the lock point" before any ISF is read.

Most of the ring's share lies between 1 and 100 MHz, where the loop's error transfer
1/(1 + G) peaks at 1.76 in power at 13.5 MHz (detector delay and regulator pole; doc/notes/
jitter-ring-unscaled.md). The plot now shows the final netlists' run above.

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
