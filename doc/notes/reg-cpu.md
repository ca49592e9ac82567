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
