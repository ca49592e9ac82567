# Model bench: CPU cut for CI (design review R38, R44, R54)

Seen: `signoff sim signoff/mulvane.toml model --corner C` on 2a87193 (the bench as on a1256b6),
one core: cpu_s 762.8 at tt, 910.8 at slow (the whole run on a1256b6: 798 / 1192 / 760 s at
tt / slow / fast). By stage at tt / slow: ring decks 472.3 / 366.0 (27 / 31 points), jitter
estimate - / 303.9 (its ISF transient 302.7, the .noise runs about 1 s), pump and detector
61.0 / 74.6, regulator 73.0 / 46.9, ring starts at N = 16, 14, 12 64.8 / 44.7, divider chains
at N = 16, 14, 12 50.4 / 45.6, RTL cases and model 34 / 25.

Causes:

- Ring decks: vco.freq gained a `cycles` argument whose default (20) is bound when the
  function is defined, so the bench's RING_CYCLES = 10 (set on vco.CYCLES) no longer reached
  it: every point ran 22.5 cycles and counted 20. The runs were sized from f_floor's bound
  (25 GHz/V, 15 % a band), 10 to 40 % longer than the cycles need.
- Divider chains: N = 14 and 12 ran a chain deck each for the same last stages: 26.74 / 26.74 /
  26.72 ps at tt, 34.65 / 34.65 / 34.58 ps at slow (N = 16 / 14 / 12, runs above); the divider
  bench's own three chains read within 0.1 ps at every corner (doc/datasheet.md).
- Pump ramps at the pump bench's 0.2 ns step (no switching after the first 20 ns, which no bin
  reads), the servo's trim solved twice; the detector deck ran five and four cycles where every
  cycle read within 0.3 ps of the others (tau_w, detector delay, reset delay; tt and slow).
- The regulator's tone run at 5 ps, its step limited by the truncation error at fast.

Fix (benches/model.py, model/jitter.py):

- Ring decks count RING_CYCLES = 10 (passed as vco.freq's cycles), each run sized from an
  estimate (the band's own line through its two nearest points, or a measured band step) less
  3 %, never below f_floor's bound. No run was too short in any corner's run below.
- N = 14 and 12 take N = 16's divider delay (div_delay_n14/n12_ps print it); their chain decks
  are gone, and first_fb_excess_n14/n12_ps (read by no row and not by the model) with them.
- pfd_lock_timing with three cycles each way (the defaults, which the loop bench calls, are
  unchanged); the ramps in this bench (ramp(): the pump bench's deck, start, stop and bins) at
  a 1 ns step with the trim found once; the tone run at 10 ps (reg_tone_run; REG_SHORT, which
  the loop and ripple benches read, is unchanged).
- Jitter: KICKS2 8 -> 4 (four linearity pairs; 72 slots of 4 cycles in place of 80).

Steps: `MULVANE_STEPS=1 signoff sim signoff/mulvane.toml model --corner tt` on 096ff1b (173.8 s
of CPU): Icp at 0.40 V up 40.9910 / 40.9910 uA, down 41.0679 / 41.0674 uA (1 ns / 0.2 ns), the
largest difference over the 29 bins 0.011 %; the tone run (band 4, 0.40 V) f_reg 454.8 /
461.5 MHz, tracking 1.008 / 0.999 mV (10 ps / 5 ps). Scratch runs of the same functions on
2a87193's slow and fast files: the ramps at 1 ns within 0.02 % of 0.2 ns in every bin at slow
(2 ns within 0.03 %), 11.4 against 67 s of CPU; the tone run at fast's lock point f_reg 1145.7
against 1139.8 MHz (85.8 against 114.3 s). f_reg moves the bandwidth by under 1 % for -+30 %
(doc/notes/model-bench-time.md).

Tried and not taken (scratch runs at slow on 2a87193's run and lock point, band 6, 0.3707 V; rj_ps
3.2357 with the plan then): the ISF at 100 steps a cycle gave 3.204 ps (193 against 303 s of
CPU), at 150 steps 3.201, a 3-cycle slot 3.168 (232 s), 8 kicks a node (every other one of the
run's) 3.158: the cycle mean of the ISF, which carries the flicker term, moves by 10 to 30 % with
any of these; 200 steps, 4-cycle slots and 16 kicks stay. Shorter ring settling (1.0 ns) read
+0.3 to +0.65 % at slow and moved bandwidth_n14 there by 2.5 %; it stays 1.5 ns.

Runs after, `signoff sim signoff/mulvane.toml model --corner C`, one at a time on one core:
tt and slow on 096ff1b, fast on 15e9642 (a note more). cpu_s 441.3 / 694.6 / 479.1 at tt /
slow / fast, 1615 s in all (before: 762.8 and 910.8 at tt and slow on 2a87193, and the whole
run's 798 / 1192 / 760 on a1256b6). By stage at tt / slow / fast: ring decks 244.3 / 219.8 /
196.8, jitter - / 313.3 / -, regulator 66.1 / 42.5 / 99.2, ring starts 60.5 / 46.0 / 82.1,
pump and detector 26.7 / 27.8 / 33.1, divider 14.2 / 14.4 / 32.2 (a retry at the finer step at
fast), RTL cases and model 25.6 / 27.1 / 31.5. The 1100 s budget is not reached: the ring's 18
to 31 points (four a reachable band, at three N) and the ISF transient are what is left.

| row | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| bandwidth (MHz) | 16.04 / 16.000 | 8.466 / 8.604 | 14.75 / 14.694 |
| peaking (dB) | 0.86 / 0.863 | 0.68 / 0.673 | 0.992 / 0.993 |
| cold_start (us) | 2.342 / 2.646 | 2.094 / 2.194 | 2.57 / 2.578 |
| relock (ns) | 100 / 88 | 100 / 100 | 88 / 88 |
| jitter, jitter_stretch (ps) | | 3.236 / 3.207 | |
| bandwidth_n14 (MHz) | 13.4 / 13.318 | 12.74 / 12.844 | 20.19 / 20.185 |
| peaking_n14 (dB) | 0.786 / 0.787 | 0.642 / 0.638 | 0.672 / 0.672 |
| cold_start_n14 (us) | 2.35 / 2.290 | 2.462 / 2.406 | 2.754 / 2.758 |
| relock_n14 (ns) | 96 / 96 | 100 / 100 | 76 / 76 |
| bandwidth_n12 (MHz) | 15.87 / 15.819 | 7.338 / 7.323 | 31.4 / 31.390 |
| peaking_n12 (dB) | 0.575 / 0.576 | 0.745 / 0.745 | 0.525 / 0.525 |
| cold_start_n12 (us) | 3.03 / 3.002 | 2.898 / 2.894 | 2.846 / 2.846 |
| relock_n12 (ns) | 84 / 84 | 92 / 92 | 72 / 72 |

Before: README's table (the whole run on a1256b6; the runs on 2a87193 printed the same).

The ring decks now read the first 10 cycles after vco.freq's 1.5 ns settling: against the last
20 of a 22.5-cycle run, 0.06 to 0.11 % low at tt and 0.05 to 0.30 % high at slow (the ring's
bias and the regulator still settle over the first 5 ns), which moves Kvco at the lock points
by about 1 % and the bandwidth figures with it. Cold start and relock sit on count boundaries:
at tt the search's band 3 counts 64 or 63 in its window with a 0.07 % change of the ring curve
(2.304 us against 2.596 us under the fixed timing, the same 2a87193 files with the curve
re-read from the same waves), so they move by a search trial or a retry under any change.

## CPU cut for CI, second pass (the whole run on 10ffef7)

Seen: the whole run on 10ffef7 (eight benches at once): cpu_s 841.8 / 1447.5 / 820.3 at tt /
slow / fast. By stage (cpu_*_s) at tt / slow / fast: ring decks 476.2 / 530.6 / 356.2 (27 / 31 /
18 points), jitter - / 597.7 / -, regulator 126.5 / 99.3 / 181.0, ring starts at N = 16, 14, 12
105.1 / 89.0 / 122.8, pump and detector 58.7 / 48.0 / 58.1, divider 20.6 / 26.5 / 44.1, RTL
cases and model 48.5 / 47.1 / 52.1, vmid 5.8 / 9.0 / 5.7. Slow is 1447 s against ~830 s at the
others by the jitter estimate alone: its ISF transient (79 ns at 1.25 ps, 64,103 time points)
took 723.7 s of wall time in that run, every other deck of the estimate under 1 s. Decks by wall
time in that run (s, tt / slow / fast): regulator tone run 129.5 / 93.4 / 208.0, wake 15.1 /
20.3 / 15.1, ring starts 47.2 + 39.6 + 40.3 / 37.3 + 38.7 + 29.6 / 54.1 + 52.1 + 53.6, detector
45.9 / 27.6 / 35.1, ramps 12.4 + 11.5 / 11.0 + 13.4 / 10.2 + 9.3, divider 22.8 / 27.2 / 50.5
(at fast the 2.5 ps chain stopped twice, then ran at 1.25 ps), ring points 12 to 46 each. One
ring deck (slow, band 6, 0.3737 V, 4.8 ns) profiled with ngspice's rusage: 980 accepted and 25
rejected steps, 3886 transient and 379 operating-point iterations, 14.4 of 16.0 s in device
load (BSIM-CMG through OSDI); KLU in place of the default solver: 15.9 against 15.2 s.

The ring curve holds the rows: the cold start and relock figures move by a search window or a
reference cycle with any change of the ring's points. The model alone and the RTL on the run's
own plant sets, every ring frequency scaled by 1 + e (scratch runs of the bench's functions, no
circuit simulator): at tt, e = +0.01 % takes cold_start from 2.646 to 2.298 us and relock from
88 to 100 ns (RTL), e = -0.01 % cold_start_n14 from 2.290 to 2.322 us; coldstart_sched at tt
reads 2.256 / 2.596 / 2.264 us at e = 0 / -0.01 / +0.01 %, and coldstart_sched_n14 at slow
1.940 / 2.016 / 1.932 us. At fast, e from -0.05 to +0.05 % moves the model-alone cold starts by
at most 0.016 us and no relock. The other plant parameters do not hold the rows so: f_reg
-+5 %, ring_start, buf_recover +3 %, Icp +0.3 %, tau_w +1 %, t_rst, reg_wake and div_delay
+2 % move no relock figure and no cold start figure by more than 0.004 us at any corner (model
alone). So a ring deck can change only where its frequency stays the same to about 1e-5, and no
ring point can be left out (each enters its band's curve and the regulator offset, the mean over
all points): the ring decks (57 % of the bench's CPU at tt in the whole run) stay as they are, and so does the
ISF transient (model/jitter.py, not this bench's).

Cut (benches/model.py): the regulator's wake runs end at 25 ns (WAKE_END; the reg bench's
T_WAKE_END, 40 ns, is unchanged for the other benches). From en at 1 ns, vring - vctrl is
within 5 mV for good after about 11.1 / 15.5 / 7.6 ns at tt / slow / fast, and reads the same to
1 uV at 25 and 40 ns in every corner's run on 10ffef7; the settling time read from a 25 ns run
is that of the 40 ns run to the last digit (1.0076865980025203e-08 s at tt, both). A wake that is
not settled by 25 ns fails the run (reg.settle_time). The wake deck: 13.3 against 23.2 s of
wall time at tt on this machine.

Tried and not taken:

- The tone run with en high from the operating point (the reg bench's own way, BENCH_RUN):
  ring released at 1 ns, tones from 3 ns, window 11 to 23.5 ns, 23.5 ns in place of 27.5: at
  slow (band 6, 0.3703 V) f_reg 195.3 against 184.3 MHz, tracking 1.656 against 1.160 mV (the
  shortened run releases the ring while the regulator still wakes). Opening the window earlier
  in the present run (read from the run's own waves): f_reg within 0.4 % at tt and 1.1 % at fast
  from 12 ns, but at slow every window from 14 ns or earlier fails reg.loop_figures (loop gain
  below 1 at 80 MHz).
- Ramps stopped once vctrl is past the last bin (ngspice `stop when`): the samples before the
  stop are those of the whole run, bit for bit (977 of 1336 rows at tt), but ngspice then logs
  "doAnalyses: pause requested", which model/spice.py refuses as an error word.
- Ring starts cut from 12 to 10 ns after the release (read from the runs' own waves): at tt and
  fast ring_start within 0.3 ps and buf_recover the same; at slow buf_recover 3.460 -> 3.210 ns
  (N = 16), 3.372 -> 3.087 (14), 3.262 -> 2.930 (12): the ring is still settling at 12 ns.
- The divider deck at one count cycle: the duty read needs the second fb rise before the
  nominal segment ends, which it reaches within about 50 ps; not run.

Runs after, `signoff sim signoff/mulvane.toml model --corner C --out ...` on e020f56 (the cut;
the note only after it), one at a time, on a machine carrying seven to eight other runs (load 6
to 8 on 8 cores; the bench on 0c4a69a read cpu_s 1102.0 at tt there, against 841.8 in the whole
run): cpu_s 949.8 / 1475.0 / 936.1 at tt / slow / fast (whole run on 10ffef7: 841.8 / 1447.5 /
820.3). Under that load the CPU figures are not comparable to the whole run's; the cut is the
wake deck's 15 of 40 ns: its wall time 13.3 / 9.8 / 12.1 s at tt / slow / fast against 23.2 s
(tt, 0c4a69a on this machine) and 15.1 / 20.3 / 15.1 s (whole run), about 10 s a corner and as
much again in fault_circuit_model's reruns. Every figure the bench prints (126 / 133 / 126 at
tt / slow / fast) is the whole run's to the last digit; the rows:

| row | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| jitter, jitter_stretch (ps) | | 3.207 / 3.207 | |
| bandwidth (MHz) | 16.000 / 16.000 | 8.604 / 8.604 | 14.694 / 14.694 |
| peaking (dB) | 0.863 / 0.863 | 0.673 / 0.673 | 0.993 / 0.993 |
| cold_start (us) | 2.646 / 2.646 | 2.194 / 2.194 | 2.578 / 2.578 |
| relock (ns) | 88 / 88 | 100 / 100 | 88 / 88 |
| bandwidth_n14 (MHz) | 13.318 / 13.318 | 12.844 / 12.844 | 20.185 / 20.185 |
| peaking_n14 (dB) | 0.787 / 0.787 | 0.638 / 0.638 | 0.672 / 0.672 |
| cold_start_n14 (us) | 2.290 / 2.290 | 2.406 / 2.406 | 2.758 / 2.758 |
| relock_n14 (ns) | 96 / 96 | 100 / 100 | 76 / 76 |
| bandwidth_n12 (MHz) | 15.819 / 15.819 | 7.323 / 7.323 | 31.390 / 31.390 |
| peaking_n12 (dB) | 0.576 / 0.576 | 0.745 / 0.745 | 0.525 / 0.525 |
| cold_start_n12 (us) | 3.002 / 3.002 | 2.894 / 2.894 | 2.846 / 2.846 |
| relock_n12 (ns) | 84 / 84 | 92 / 92 | 72 / 72 |

What is left, and where: the ring decks (27 / 31 / 18 points) cannot change while the cold start
and relock figures answer a 1e-4 change of the ring curve by a search window or a reference
cycle (see above); the ISF transient at slow is model/jitter.py's (its steps, slots and kicks
recorded above as tried); the ramps' stop past the last bin needs model/spice.py to take
ngspice's "pause requested" after a `stop when`.
