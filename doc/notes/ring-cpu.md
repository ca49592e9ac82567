# ring, balance, buffer and divider benches: CPU cut (R38, R44, R54)

Seen: bench CPU summed over tt / slow / fast, whole run on a1256b6: ring 596 / 483 / 629 s
(budget 700), balance 439 / 362 / 515 (700), buffer 767 / 194 / 287 (700), divider 178 / 181 /
269 (400). Runs of the benches as they were (ring on 2a87193, buffer and divider on a1256b6: the
same benches) on this loaded machine at tt: ring 564.1 s, buffer 576.1 s, divider 146.4 s.

Where it went (ring, tt, 2a87193): 24 table decks, 232 ns of simulated time, 455 s; 14 window
decks, 73 ns, ~130 s. A regulator-and-ring deck costs ~1 s of operating point and ~1.9 s a
simulated ns: trap takes ~4.4 ps steps against the 5 ps largest step with 4.6 Newton
iterations a step, so the cost is the simulated time. No point is run twice inside any of the
four benches (the window's decks share the table's samples and each other's already).

What did not hold (f_v430_b3 at tt, 20 cycles, against 3.97746 GHz at 5 ps, reltol 1e-4):
- 10 ps step: "timestep too small"; 7.5 ps: -0.18 % and more CPU (420 rejected steps);
  reltol 1e-3: -0.06 %, 11.2 s of CPU against ~13 s, and it stopped trap at fast before
  (doc/notes/ring-fast-timestep.md); gear at 5 and 10 ps: -0.37 and -0.32 %, more steps.
- all eight bands in one running deck, band bits stepped: trap stopped at the band edge
  ("timestep too small", node en_b).
- divider chains at 4 ps: stopped at 0.70 ns at tt, reordered too (the run fell back to
  2.5 ps). No step was changed, so none of these benches has a MULVANE_STEPS mode.

Fix (structural: the same decks, shorter where the figure is settled):
- ring: table decks count 10 cycles (as the window's decks), each run sized from the band
  below (band 0 at vmid from 0.9 of the default guess; band 0 at 0.30 V kept its default, a
  24 ns run). 232 -> 144 ns at tt. Every f moves -0.03 to -0.08 %: the ring still settles by
  ~0.05 % over its first ~5 ns (periods of f_v300_b7 at tt: 376.2 ps falling to 371.5).
- balance: the same 10 cycles; the nominal decks sized from the band below (they ran at the
  2.5 GHz default guess, ~38 cycles at band 7), the shifted ones at 0.97 f0. The old figure
  compared the nominal's late cycles with the shifted decks' early ones: long decks at tt,
  0.40 V (45 cycles) settle to band 7 np / pn -0.084 / +0.278 %, band 0 +0.240 / +0.070 %;
  the old bench read -0.13 / +0.23 and +0.22 / +0.05, the new -0.085 / +0.280 and +0.192 /
  +0.029 (each deck's 10 cycles from the same start).
- buffer: recovery decks 24 -> 12 ns after buf_en (records of the tt run cut at 12 and 10 ns
  give the same recovery in all four cases, steady duty within 0.005 %); the mismatch seeds
  size the phase's cycles from 0.8 of the nominal deck (11.5 -> 10.67 ns, the duty window
  unchanged); the 0.30 V point's swing over its first 19.6 ns (24.1 before; the least swing
  comes in the first cycles).
- divider: ring_top counts 10 cycles (headroom is a step over f_top: the row is unchanged).

Runs (signoff sim on this worktree, one at a time, 2026-12-24; cpu_s):

| bench | commit | tt | slow | fast | sum | before (a1256b6) |
|---|---|---|---|---|---|---|
| ring | 208da06 | 344.7 | 236.5 | 305.9 | 887.1 | 1708 |
| balance | 45c220e | 201.7 | 170.1 | 314.7 | 686.5 | 1316 |
| buffer | 069db87 | 551.7 | 124.2 | 171.9 | 847.8 | 1248 |
| divider | 3a16dd5 | 142.5 | 158.4 | 223.1 | 524.0 | 628 |

Figures against the whole run on a1256b6 (README): ring tt range_high 5.381 (5.384), band_step
6.176 (6.170); slow range_high 4.717 (4.719), band_overlap 30.54 (30.66: -0.12 points, 2.4 % of
its limit, the -0.05 % on band k at 0.50 V against band k+1 at 0.30 V), band_step 6.794
(6.751); fast band_overlap 212.99 (213.1), band_step 5.636 (5.634); range_low and window_margin
unchanged at every corner. balance 0.2796 / 0.7600 / 0.8727 (0.2342 / 0.7364 / 0.8898: +2.3,
+1.2, -0.9 % of the limit; the cause above). Buffer and divider rows: the same figures to the
last digit at every corner (f_ring_top_ghz -0.06 %, f_div_max_ghz with it).

Still over budget: ring (887 against 700), buffer (848 against 700) and divider (524 against
400). Buffer: the 20 seeds are 213 of its 307 simulated ns at tt (the duty is read over
[1.6, 10.6] ns); reading it over the phase's settled cycles would save ~12 % of them and move
duty_min / duty_max by -0.39 / -0.45 points (tt run of a1256b6, recounted), so it was not
done. Divider at fast: the 2.5 ps chains stop at 0.70 ns (reordered too) and the 1.25 ps run
takes 204 of its 223 s. The buffer at tt read 551.7 s for 307 ns where a1256b6's run read
576.1 s for 377 ns: the machine was loaded (seeds 12 to 16 ran 25 to 30 s against 17 to 19).
Ring: what is left in a deck is the 1.6 ns start and ~12 cycles; a further cut needs the ring
to start settled (a deck change that every bench shares) or fewer window decks (two a lock at
each other temperature is the least the root-reading takes).

Servo (analog/ring.sp comments): a scratch bench, not kept: three benches/vco.py decks at tt,
0.40 V, band 3, Vm shift -30 / 0 / +30 mV on xreg and xring as the balance bench shifts them,
probing p1, g_p1, g_rep, vbias, vhalf, vring over the last 10 cycles of a 10.3 ns run, plus a
.op of the main inverter alone (72 / 96 fins, in = out, at the deck's mean vring, same shift)
for Vm; circuit of a1256b6, run on 383fb2a. Balance settling: three 45-cycle decks a band
(bands 7 and 0, tt, 0.40 V), the shift over 10-cycle windows ending at different times.

## Second cut (2026-12-25): counted cycles after the start, operating points

Seen (whole run on 10ffef7, 8 benches at once): ring cpu_s 744.0 / 583.9 / 745.3 at tt / slow /
fast for 38 / 32 / 32 decks, 216.8 / 188.1 / 192.5 ns of simulated time; balance 465.1 / 416.1 /
531.0 for 24 decks, 122.5 / 127.5 / 115.7 ns. Per deck (tt, vmid, band 3, alone on the machine):
4.94 ns as run then, 20.7 s of CPU, of which the operating point 1.13 s (384 iterations: the
direct Newton try fails in every deck of both benches, then dynamic gmin stepping); the same
deck stopped at 1.6 / 2.8 / 4.0 ns, 6.9 / 11.2 / 14.8 s. The 1.6 ns start is ~40 % of a deck.
The same 4.0 ns deck read 10.3 to 15.9 s of CPU within minutes under the other runs' load.

What each row reads: all 24 table points (range_low, range_high, band_overlap over f at 0.30
and 0.50 V, band_step over vmid), every window deck (two samples a lock at the other
temperature, one near the root at the corner's), every balance deck (shift_max over the 16
shifts). No point is run twice. What the reads lean on is the start: the periods after the
1.5 ns settling still fall by 0.3 to 0.8 % a period at 0.30 V (tt, slow) and 3 % at fast, and
at slow vring still settles (vmid, band 7: 5.4 mV over vctrl in the first counted period,
1.9 mV in the 12th). Fewer cycles from the same start move the figures; fewer counted cycles
that end where the old window's mean sat do not.

Cuts (each deck sized as CYCLES + HELD cycles at its guess, vco.freq counting its last CYCLES;
its own sizing holds CYCLES + 2.5, so the bench scales the guess):
- ring table: 4 counted of 9 held (10 of 12.5 before); window: 5 of 9 (10 of 12.5).
- balance: 5 of 9.5 (10 of 12.5).
- `.option noopiter` on every deck of both benches: straight to gmin stepping, 283 iterations
  and 0.58 s against 384 and 1.13 s, the same operating point within 6 uV (dclkb).
Chosen by recounting the decks of the 10ffef7 run (each deck's edges up to the shorter stop,
the window's search rerun on them): the runs below read the recount's figures to the 4th digit.

Tried and not taken:
- ring table 5 of 9 (run at tt and slow on 724be54): vring_err_max_mv at slow 2.617 -> 2.822
  (+7.8 %); 6 of 10: 2.715; 5 of 10: overlap at tt -0.093 points.
- ring 5 or 6 of 7.5 (vco.freq's own sizing): band_overlap at slow -0.16 to -0.20 points.
- balance 4 of 8.5: shift_b4_pn at slow +0.034 points; 5 of 8: 0.034; 3 of 5: 0.085 at slow
  (tt and fast 0.03 at -40 %: the slow shift itself moves with the window, ~0.01 a cycle).
- balance with the three decks of a band stopped at the same time: b0 shifts at tt +0.049.
- one-deck locks at the other temperature, Newton with the corner's slope from the deck at the
  -0.55 mV/C guess: 0.6 to 0.84 mV from the two-deck lock (tt 125 C, slow -40 C); the corner's
  lock from the table's parabola alone: up to 1.9 mV off (fast, N = 12). Two samples a lock at
  the other temperature and one at the corner's stay.
- .nodeset of the band below's operating point: gmin stepping all the same (499 iterations).
- KLU: 20.5 s against 20.7 s, the same iterations (the devices' evaluation is the cost).
- .save of the three probed vectors only: no change within the load's spread.

What is left: the 1.6 ns start of each deck (vco.freq's SETTLE and T_RUN) is ~40 % of its CPU;
a deck that starts with the ring running (a shared deck change) or fewer decks is what remains.

Runs (signoff sim on this worktree, one at a time, MULVANE_WORKERS=1; cpu_s; the machine
carried 6 to 9 other runs throughout: the same 173.1 ns at tt read 718.1 s on 724be54 and
589.7 s on 0f1d683):

| bench | commit | corner | decks | sim. ns | cpu_s | before (10ffef7) | change |
|---|---|---|---|---|---|---|---|
| ring | 0f1d683 | tt | 38 | 173.1 | 589.7 | 744.0 | -20.7 % |
| ring | 0f1d683 | slow | 32 | 149.8 | 442.2 | 583.9 | -24.3 % |
| ring | 0f1d683 | fast | 32 | 152.9 | 581.5 | 745.3 | -22.0 % |
| balance | 0f1d683 | tt | 24 | 102.3 | 345.0 | 465.1 | -25.8 % |
| balance | 0f1d683 | slow | 24 | 106.1 | 311.5 | 416.1 | -25.1 % |
| balance | 0f1d683 | fast | 24 | 97.2 | 380.0 | 531.0 | -28.4 % |

Figures against the whole run on 10ffef7 (command: `signoff sim signoff/mulvane.toml BENCH
--corner C`; every row keeps its pass or miss, band picks and window decks the same):

| corner | range_low GHz | range_high GHz | band_overlap % | band_step % | window_margin mV | balance % |
|---|---|---|---|---|---|---|
| tt | 1.75872 -> 1.75868 | 5.38143 -> 5.38162 | 89.886 -> 89.812 | 6.1758 -> 6.1883 | 28.960 -> 29.028 | 0.2796 -> 0.2843 |
| slow | 2.14728 -> 2.14725 | 4.71694 -> 4.71679 | 30.538 -> 30.531 | 6.7939 -> 6.7808 | 45.451 -> 45.356 | 0.7600 -> 0.7467 |
| fast | 1.28798 -> 1.28797 | 6.25646 -> 6.25643 | 212.985 -> 212.974 | 5.6358 -> 5.6668 | -28.708 -> -28.704 | 0.8727 -> 0.8702 |

Largest other moves: overlap at tt -0.074 points (1.5 % of its limit); lock levels within
0.17 mV (slow, N = 12 at 125 C), per-N margins within 0.10 mV; vring_err_max_mv at slow 2.617
-> 2.662 (+1.7 %); Kvco within 0.9 % (fast, band 5); balance shifts within 0.026 points
(slow, band 2, Vtn +30 mV: 0.716 -> 0.690), its nominal f within 0.03 %. window_margin at fast
is missed as before (-28.7 mV).
