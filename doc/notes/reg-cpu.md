# Regulator bench: CPU

Seen: the reg bench took 764 / 661 / 911 s of CPU at tt / slow / fast in the whole run on
a1256b6 (2,336 s). `signoff sim signoff/mulvane.toml reg --corner tt` on 2a87193: 728.4 s, of
which the five ring runs took about 705 s (114, 141, 154, 113, 183 s for 0.30 / 0.40 / 0.50 V
band 0 and 0.30 / 0.50 V band 7), the three wake runs about 26 s, bias, noise and vmid
about 7 s. Only the ring runs feed rows (regulator_bandwidth, regulator_margin).

Cause: each ring run held the ring for 25 ns while the regulator woke from en, then ran it for
40 ns: tones from 27 to 30 ns, the 25 ns DFT window from 40 ns, at gear, a 5 ps largest step
and chgtol 1e-16. With the ring running, the step is set by the error control (8,900 to 13,100
accepted steps in a 37 ns run at tt, against 7,400 at the cap), not by the 5 ps cap.

Fix (benches/reg.py, BENCH_RUN):
- en high from the operating point: the regulator starts settled on the held ring, as it is
  24 ns after its wake. The ring's release (1 ns), the tones (from 3 ns) and the window (16 to
  41 ns) keep the default run's times after the release, so the tones' phases in the window are
  the same: 41 ns a run instead of 65. At tt, 0.30 V band 7, the 41 ns run read 311.70 MHz and
  84.61 deg, the 65 ns run 311.72 MHz and 84.59 deg (scratch decks on 2a87193).
- Why the phases are kept: at fast the bandwidth read moves with the window's place against
  the tones and the ring (scratch reads of one record, 0.30 V band 0: 609.4 to 621.2 MHz for
  windows opening 5 to 11 ns after the release; the 65 ns run's record 611.6 to 615.6 MHz).
  A 37 ns run (tones from 1 ns, window 12 to 37 ns) read 621.23 MHz at fast on da9f20a
  against 613.37 MHz for the 65 ns deck, and 311.94 MHz / 83.67 deg at tt (570.8 s; fast
  562.6 s).
- Settled (scratch, slow, 0.30 V band 0, tones from 1 ns, a 45 ns record): bw 146.61 / 146.59
  / 146.61 / 146.59 / 146.58 / 146.57 MHz and pm 86.52 to 86.54 deg for windows opening 11 /
  12 / 13 / 15 / 17 / 19 ns after the release; 146.23 MHz at 9 ns. The bench's window opens
  15 ns after it.
- Bias, wake, noise and vmid (no row reads them) run under MULVANE_REG_EXTRA=1 (make reg-extra).
- The window's samples are picked on the grid: in scratch reads of one record a window one
  sample short or long (33e-9 written as 33.0 * 1e-9) read 265 instead of 320 MHz, vctrl's
  0.3 V leaking into every tone; the bench's own times were exact, and stay so.

Tried and left: chgtol 3e-16 (tt, 0.50 V band 0: 385.24 against 379.74 MHz at 1e-16, the
same deck reordered at 1e-16 379.82 MHz); chgtol 1e-15 (tt, 0.30 V band 7, a 41 ns run: 56 s against 81 s, but
at fast "timestep too small" at 2.8 ns, at the en driver's and the bias block's static inverter
nodes, with kit or ideal pin drivers); a 10 ps or 8 ps cap with chgtol 1e-15 (stops at tt);
a 10 ps cap at chgtol 1e-16 (91 s against 81 s: the error control sets the step); KLU (86 s
against 81 s); gear maxord 3 (same steps); trap at chgtol 1e-16 (stops at fast); the .ac of
the noise deck for the transient (it needs the transient's load; tt on 2a87193: ac 323 / 458
/ 382 / 313 / 380 MHz against 320 / 452 / 379 / 312 / 384 MHz); the tones fitted by least
squares over 12.5 to 15 ns instead of the 25 ns DFT (46 to 68 MHz, or no crossover, from the same
records). CPU figures here were taken with the machine shared by eight benches; a ring deck
ran 74 s, and 83 s with only a .save line added (the same steps, 11,267): a .save gave nothing.

Runs (CPU, bw_mhz, pm_deg):

| run | corner | cpu_s | bw_mhz | pm_deg | track_err_mv |
|---|---|---|---|---|---|
| whole run on a1256b6 (README) | tt / slow / fast | 764 / 661 / 911 | 311.7 / 120.1 / 613.4 | 83.71 / 86.54 / 80.16 | |
| 2a87193, the bench before the cut | tt | 728.4 | 311.725 | 83.7112 | 1.11276 |
| 9ae0c56 | tt | 556.8 | 311.699 | 83.7601 | 1.1127 |
| 9ae0c56 | fast | 711.2 | 613.273 | 80.1165 | 0.80817 |
| 9ae0c56 | slow | 530.4 | 119.957 | 86.5456 | 2.0416 |

1798.4 s over the three corners against 2,336 s: the 900 s budget is not reached. What is
left is the five ring runs' transient itself (25 ns window set by the 40 MHz tone, 15 ns to
settle, the error control's steps). Not run on 9ae0c56: the MULVANE_REG_EXTRA=1 mode (its
decks are those of 2a87193, run by its tt run above).

Proof (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml reg --corner tt` on 9ae0c56, 223.5 s):
0.30 V band 7, the 41 ns run 311.699 MHz / 84.613 deg / 1.11113 mV against the 65 ns run
311.725 MHz / 84.593 deg / 1.1112 mV, both at 5 ps.

## Second cut (window 14 to 39 ns, trtol 10), on 0c4a69a

Seen: whole CI run on 10ffef7 (bench code as 0c4a69a): 1023.4 / 882.0 / 1276.9 s at tt / slow /
fast (900 s budget over the three). `signoff sim ... reg --corner tt` on 0c4a69a with the
machine loaded (load average 7 on 8 cores): 1316.8 s, figures equal to the CI run's to the last
digit (311.699 MHz, 83.7601 deg, 1.1127 mV). Accepted time points a ring run (CI run, 41 ns):

| corner | 0.30 V b0 | 0.40 V b0 | 0.50 V b0 | 0.30 V b7 | 0.50 V b7 |
|---|---|---|---|---|---|
| tt | 10956 | 13345 | 14876 | 12500 | 19662 |
| slow | 10621 | 11494 | 11861 | 12092 | 16890 |
| fast | 11228 | 17019 | 19252 | 12675 | 24432 |

Where a ring run's CPU goes (fast, 0.30 V band 0, scratch copy of the bench's deck, `rusage
all`): 142.7 s of transient, of which device load 128.2 s, factor 6.0 s, solve 1.6 s,
truncation 3.6 s; 42,980 Newton iterations over 13,510 time points (11,228 accepted, 2,282
rejected). A profile of the same run: 53 % in the BSIM-CMG model's evaluation, 18 % in its
pow / log / exp, 6 % loading its Jacobian. The cost is iterations times devices (bias, regulator,
ring 224 devices, four buffers 96, pin drivers 20); the matrix solver does not count (KLU
was tried before).

What the rows read: regulator_bandwidth the least bw of the five runs, regulator_margin the
least pm; track_err_mv has no row. The run that sets each figure, and the next one (CI run):
bw tt 0.30 V b7 311.7 (0.30 V b0 320.4), slow 0.50 V b0 120.0 (0.50 V b7 120.9), fast
0.30 V b0 613.3 (0.30 V b7 623.0); pm tt 0.40 V b0 83.76 (0.30 V b0 83.84), slow 0.30 V b0
86.55 (0.30 V b7 86.91), fast 0.40 V b0 80.12 (0.30 V b0 80.55). Every run sets or nearly sets
a figure at some corner: none is dropped.

Linearised run at the ring's averaged load (the noise deck's .ac): not taken. Its load (I0, V0,
g from Re Y at 40 and 80 MHz, C from Im Y) comes from the ring run's own DFT, so the transient
stays whole; its bandwidth sits 1 to 6 MHz off the transient's per run at tt (first section).

Read spread within one record (bench's records, CI run; window opening 11 to 16 ns, 25 ns
long): fast 0.30 V b0 611.5 to 616.9 MHz (611.5 / 614.3 / 613.3 at 15.90 / 15.95 / 16.00 ns):
the ring's supply ripple leaking into the tones' bins, with the ring's phase against the
window. Any change of the ring's trajectory at fast draws from that spread, ±1.8 MHz of
which the acceptance allows. tt within 1 MHz (0.50 V b7 377.6 to 381.8), slow settled from
13 ns (0.50 V b0 116.7 / 118.7 / 120.0 / 120.5 / 120.3 / 120.0 MHz at 11 to 16 ns).

Cuts (benches/reg.py, BENCH_RUN; the module's times and RING_OPTIONS, which the model, loop and
ripple benches take, are as they were):
- Window 14 to 39 ns (was 16 to 41): it opens 13 ns after the release, where slow's 0.50 V
  runs are settled; the run ends 2 ns earlier. The same records read at 14 ns: tt 311.437 /
  83.7927 / 1.1132, slow 120.466 / 86.5638 / 2.0417, fast 612.701 / 80.1575 / 0.8078.
- trtol 10 (default 7), chgtol 1e-16 and the 5 ps largest step kept. Scratch, fast, 0.30 V
  b0, 41 ns: 39,580 iterations, 12,406 time points (42,980 / 13,510 at trtol 7), 613.367
  against 613.273 MHz. With both cuts the bench's accepted points a run fall by 10 to 26 %
  (sum of the five: tt 60,037 against 71,339, slow 53,356 against 62,958, fast 69,847
  against 84,606).

Tried and not taken (scratch, fast, 0.30 V b0, the bench's deck at 41 ns):
- chgtol 3e-16 at trtol 7: 38,346 iterations, 11,935 points, 613.651 MHz; with trtol 10
  it stops on "timestep too small" at 4.81 ns (en_b, then dmn in the reordered deck).
- trtol 20: stops at 6.67 ns (en_b) and 4.44 ns (dmn). reltol 2e-3: stops. chgtol 1e-15:
  stops at 2.55 ns (en_b) and 4.81 ns (dmn), as the first section found.
- A shorter settle: windows opening 11 or 12 ns read 116.7 / 118.7 MHz at slow, 0.50 V b0,
  against 120.0.

Runs (`MULVANE_WORKERS=1 signoff sim signoff/mulvane.toml reg --corner C`; fast on a63446a,
tt and slow on e14db32, whose bench differs from a63446a by one comment line; the machine
loaded by other runs, load average 7 to 8 on 8 cores, so cpu_s reads high against a quiet run):

| run | corner | cpu_s | bw_mhz | pm_deg | track_err_mv |
|---|---|---|---|---|---|
| CI run on 10ffef7 | tt | 1023.4 | 311.699 | 83.7601 | 1.11271 |
| CI run on 10ffef7 | slow | 882.0 | 119.957 | 86.5456 | 2.04162 |
| CI run on 10ffef7 | fast | 1276.9 | 613.273 | 80.1165 | 0.808174 |
| 0c4a69a, loaded | tt | 1316.8 | 311.699 | 83.7601 | 1.1127 |
| e14db32 | tt | 933.8 | 311.543 | 83.5941 | 1.1129 |
| e14db32 | slow | 848.9 | 119.325 | 86.5685 | 2.0415 |
| a63446a | fast | 1209.1 | 612.857 | 80.1076 | 0.80764 |

Moves against the CI run: bw -0.16 / -0.63 / -0.42 MHz (limit 90 MHz: 0.2 / 0.7 / 0.5 %), pm
-0.17 / +0.02 / -0.01 deg (limit 45 deg: 0.4 / 0.05 / 0.02 %), track +0.02 / -0.005 / -0.07 %.
At slow the least bandwidth is now the 0.50 V b7 run's (119.3 MHz; 0.50 V b0 120 MHz). Against
the same machine's run of 0c4a69a at tt the CPU fell 29 %; against the CI run 9 / 4 / 5 %,
which ran eight benches at once and reads differently. The cut in accepted points is 15 to
17 % at each corner: the 40 % aimed at is not reached, and the 900 s budget is not met.
What is left is the five transients themselves: the 25 ns window set by the 40 MHz tone and
its 40 MHz spacing, 13 ns to settle at slow, and the error control's steps, which at fast
cannot be loosened further without "timestep too small".

Proof (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml reg --corner tt` on c1838ba, 367.7 s,
loaded): 0.30 V band 7, the 39 ns run at trtol 10 311.543 MHz / 84.672 deg / 1.11196 mV against
the 65 ns run at the module's options 311.725 MHz / 84.593 deg / 1.1112 mV, both at 5 ps.
