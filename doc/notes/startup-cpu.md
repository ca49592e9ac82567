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
