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
