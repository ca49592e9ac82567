# start-up and preset benches: CPU

What was seen: the start-up bench took 524.1 s of CPU at tt (`signoff sim
signoff/mulvane.toml startup --corner tt` on 2a87193; 437 / 744 s at slow / fast in the whole
run on a1256b6), against a budget of 800 s over the three corners. By deck at tt: the held run
(1.008 us from 0 V at a 100 ps largest step) about 120 s, run 2 (45.9 ns at 2 ps, 25,485
points, the step at its largest nearly throughout) about 400 s.

Causes and fixes (benches/startup.py):
- The held run's 100 ps step, where nothing oscillates. Scratch copies of its deck at tt: 1 ns
  ran in 18 s, 5 ns in 10.5 s, every node at the end within 0.2 mV of the 100 ps run (the held
  dividers' dynamic nodes) and vctrl less vmid within 2 nV. At fast 2 and 5 ns stopped ("timestep
  too small", in trap, gear and both orders) 125 ns in, where the disabled pump's amplifier
  nodes (xcp.rx, rn, aa) snap as vctrl rises; 1 ns ran through (15 s), 0.5 ns in 23 s. The held
  run now takes 0.5 ns, four times under the step that stopped.
- Run 2 stopped 4.5 fb periods of a 2.5 GHz ring after the dividers' release (28.8 ns), where
  fb's NFB + 1 = 4 edges come 12.5 to 18.3 ns after it. It now stops N (NFB + 1) + 4 ring periods
  after the release at a ring 10 % under the corner's (3.8 / 3.15 / 4.7 GHz at tt / slow /
  fast): 17.9 / 21.6 / 14.5 ns. When fb has fewer edges and the run was too short for the ring
  as it ran, both runs go again sized for it (tests/test_startup.py); no corner ran again.
- Not taken: a larger step in run 2. Scratch copies of it: at tt 4 ps took 333 s against 400 s
  at 2 ps (20,028 points and 7,567 rejected: the error sets the step); at fast 2 ps took 395 s
  for 38.9 ns against 472 s at 1 ps, and has stopped in 5 of 7 runs before
  (doc/notes/startup-fast-timestep.md); chgtol 1e-16 over 8 ns at fast took 89 s against 108 s.
  KLU took 48 s against 50 s (8 ns at tt). Run 2's cost is its simulated time with the ring
  running: 6.9 / 7.4 / 12 s a ns at tt / slow / fast.

| corner | before (s) | after (s) | run |
|---|---|---|---|
| tt | 524.1 (2a87193) | 270.1 | 882e8f8 |
| slow | 437 (a1256b6, whole run) | 312.8 | 882e8f8 |
| fast | 744 (a1256b6, whole run) | 429.7 | 1019cce |

Figures after (tt / slow / fast): vctrl_err_mv 0.000727 / -0.002801 / 0.001545 (a1256b6:
0.000727 / -0.002801 / 0.001545), failed 0 at each; start_ns 2.354 / 2.805 / 1.918,
f_ring 4.235 / 3.550 / 5.208 GHz.

The budget is not met: 270 + 313 + 430 = 1013 s (1703 before). Run 2 runs 35.0 / 38.7 / 31.5
ns at tt / slow / fast, of which 17 ns are fixed by the logic's timing (1 ns to the ring's
release, 16 ns from edge 252 to 256) and 12 to 18 ns by fb's four edges.

Preset bench (benches/preset.py): 41.1 s at tt (2a87193), of which the settle run 33 s (5.1 us
at a 0.5 ns largest step, vctrl settled to 1 mV by 447 ns). Preset now falls at 2 us, not 5 us:
26.9 s at tt (aae146d), every figure as before (path 623.89 Ohm, settle 446.9 ns, inject 0.422
mV, leak 0.51645 nA, droop 0.051055 mV, R open 99.9997 %); 24.9 / 27.1 s at slow / fast
(1019cce), figures as a1256b6's table: 78.9 s over the three corners against 225 s. A path up
to twice the row's 900 ns still shows its figure. The planted bypass slip
(tests/faults/circuit_bypass_gate.patch on a copy of 1019cce) reads r_open_pct 4.894 / 5.452 /
4.572 % at tt / slow / fast (28.9 / 26.8 / 32.6 s).

Proof of the held run's step (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml startup
--corner tt` on 1019cce, 136 s): vctrl less vmid at the ring's release 0.00072746 mV at 500 ps,
0.00072745 mV at 100 ps; vmid 0.429807 V and vring 0.439028 V at both.

## Second round: run 2 at chgtol 1e-16

Run 2 now takes its options from two_runs' run_options: chgtol 1e-16 (wake.OPT_EDGE; 1e-17
before). Over 8 ns of run 2 at fast (1 ps) 1e-17 had 468 rejected and 8,445 accepted time
points, 1e-16 none rejected and 8,038, the ring's edges 0.3 ps apart after 36 cycles (scratch
copies, first round). Whole run 2 (`signoff sim signoff/mulvane.toml startup --corner C` on
7f0d8c1, one core each, beside one other run):

| corner | points before (v3 runs) | points after | cpu_s before | cpu_s after |
|---|---|---|---|---|
| tt | 19,350 | 17,711 | 270.1 | 255.1 |
| slow | 20,312 | 19,468 | 312.8 | 239.1 |
| fast | 33,460 | 31,664 (1 ps, no stop) | 429.7 | 445.1 |

939 s over the three corners (1013 s before); the budget of 800 s is not met. The points
fell 4 to 8 %; the CPU moved with the machine's load as much (fast: more CPU on fewer points).
Figures after (tt / slow / fast): vctrl_err_mv 0.00075662 / -0.0027933 / 0.0015518 (before
0.000727 / -0.002801 / 0.001545: run 2 starts 1 ns before ring_en, its chgtol moves vctrl
less vmid by 3e-5 mV), failed 0 at each, start_ns 2.3541 / 2.8051 / 1.9183, f_ring 4.2343 /
3.5500 / 5.2076 GHz.

Proof (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml startup --corner tt` on 1b4b931, 324
s beside another run; 260 s on 7f0d8c1; new:
0.5 ns held, chgtol 1e-16; old: 100 ps held, chgtol 1e-17): vctrl_err_mv 0.00075662 /
0.00072745, start_ns 2.35419 / 2.35404, the ring's 20th edge after ring_en 4749.38 / 4748.93
ps, f_ring 4.23455 / 4.23502 GHz.

Not tried: run 2 in stages. From the ring's 10th full-swing cycle (2 to 3 ns after ring_en)
to the dividers' release (16 ns after it) no figure reads run 2 (fb_err_pct is a ratio over
fb's own span): some 8 ns of it, from the first low half of ref after ring_en + 6 ns to 1.5
ns before the release, could run from its start state at a looser tolerance.

## Third round: run 2 shorter at both ends, the held run at 2 ns

What was seen (the whole run of .ci/run on 10ffef7, 8 benches at once): cpu_s 489.3 / 471.0 /
802.8 at tt / slow / fast, the held run 105 / 66 / 67 s of wall time, run 2 512 / 499 / 779 s
over 35.0 / 38.7 / 31.5 ns, 17,711 / 19,468 / 31,664 time points at its 2 / 2 / 1 ps largest
step (the step at its largest throughout). Run 2 by stretch (tt, its waves): 572 points before
the ring's release (1.1 ns), 2,023 over the ring's first 4 ns, 5,561 from there to 1 ns before
the dividers' release, 9,554 after it (fb's four edges at 3.7, 7.5, 11.3 and 15.0 ns after the
release, the run's end at 17.9).

Cuts (the start-up bench):
- Tried and not kept: one fb period counted after the release (NFB 1 in place of 3): run 2
  would stop 9.5 / 11.4 / 7.7 ns after the release in place of 17.9 / 21.6 / 14.5, about a quarter
  of the bench's points, but the row would then read one count of N where it read three: the
  count stays at three periods (NFB 3), and the runs below, made with NFB 1, are the cuts'
  proof for everything else; the whole run of .ci/run on b86a2cd is the proof with NFB 3 (below).
- Run 2 from 0.15 ns before edge 252 (1 ns before): the held run carries the 0.85 ns of held
  state at its own step; T_SPLIT stays in ref's low half, as two_runs requires.
- The held run at 2 ns with typical and slow devices (0.5 ns with fast ones, where 2 ns stopped
  125 ns in; a held run that stops at 2 ns runs again at 0.5 ns): tt 23 s, slow 26 s of wall
  time. At tt 5 ns had run through with every node at its end within 0.2 mV of the 100 ps run
  (first round).

Not taken: run 2's middle (from the ring's 10th cycle to 1 ns before the dividers' release, 31 %
of its points at tt) at a coarser step or looser tolerance, handed on by .ic on every node of an
oscillating deck: at 4 ps the error already sets the step (first round), and at fast 2 ps stops;
not tried in this round.

Runs (`signoff sim signoff/mulvane.toml startup --corner C` on 5d2b368, one at a time on a
machine at a load of 6 to 9; before: the whole run on 10ffef7):

| corner | cpu_s before | cpu_s after | run 2 ns | run 2 points before / after | held run s (wall) |
|---|---|---|---|---|---|
| tt | 489.3 | 357.6 | 35.0 -> 25.7 | 17,711 / 13,025 | 105 -> 23 |
| slow | 471.0 | 393.3 | 38.7 -> 27.7 | 19,468 / 13,933 | 66 -> 26 |
| fast | 802.8 | 600.4 | 31.5 -> 23.9 | 31,664 / 23,982 | 67 -> 54 |

1351.4 s over the three corners (1763.1 before; the budget of 800 s is not met). Figures
(before -> after, tt / slow / fast): vctrl_err_mv 0.00075662 -> 0.00075454 / -0.0027933 ->
-0.0027222 / 0.00155176 -> 0.00155209; vmid_v, vring_v, start_ns and f_ring_ghz as before to
the printed digits (start_ns 2.35409 / 2.80514 (2.80513) / 1.91832, f_ring_ghz 4.23428
(4.23429) / 3.55004 / 5.20757 (5.20756)); fb_err_pct 0.00066 -> 0.00063 / 0.00023 -> -0.00043 /
0.00004 -> 0.00041 (tolerance 1 %); failed 0 at each.

Proof (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml startup --corner tt` on 5d2b368, 360 s;
new: held run at 2 ns, run 2 at chgtol 1e-16; old: 100 ps, 1e-17): vctrl_err_mv 0.00075454 /
0.00072538, vmid_v 0.42981 at both, start_ns 2.3542 / 2.3540, the ring's last edge 5 ns after
ring_en 4749.4 / 4749.0 ps, f_ring 4.2345 / 4.2350 GHz; vring_v 0.43984 / 0.43903 (0.43984 in the
bench at 0.5 ns, 10ffef7: run 2's chgtol, not the held step).

With NFB 3, the whole run of .ci/run on b86a2cd (2026-12-25, eight runs at once; the benches left
unchanged read 5 to 36 % more CPU there than in the whole run on 10ffef7): cpu_s 513.4 / 491.7 /
840.8 at tt / slow / fast; vctrl_err_mv 0.00075454 / -0.00272223 / 0.00155209, fb_err_pct
0.00066 / 0.00019 / 0.00004, failed 0 at each.
