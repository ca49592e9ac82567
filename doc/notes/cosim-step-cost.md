# cosim bench: the held ring costs as much a step as the running one

What failed: the budget plan for the cosim run. It took the whole PLL at about 12 s of CPU a
simulated ns with the ring running and assumed the 36 ns of the wake before the ring's release
(reg_en at W, ring_en at W + 8) would be cheap. A scratch run of the bench's first deck to
reference edge 14 (band 5, vctrl 0.3935 V, signoff's tt header; the bench before its first
commit, on 590417a, 2026-12-22) took 567 s of CPU for 58.6 ns: 40640 steps, 14 ms each, held or
running alike. The bench's first run, to edge 34 (`signoff sim signoff/mulvane.toml cosim
--corner tt`, 337e9a6, 2026-12-22), took 1948 s for its 127031 steps (15.3 ms each) and 2057 s
with the fits: over the 30 minutes.

Cause: with the ring held, trap still steps at the largest step, 2 ps (loop.TSTEP; 1.89 ps on
average over 5 to 36 ns), and a step of the whole deck costs the same whatever moves. Once the
ring runs, steps are 1.0 to 1.3 ps on average (15572 steps from 36 to 52 ns, 5973 from 52 to 60
ns with the dividers running).

Fix: the stop edge is set from that run's step count (STOP_EDGE in benches/cosim.py): 28
reference edges, 101162 of its steps, about 1550 s with 105 to 120 s of fits. The bench's run on
79214e9 (2026-12-22, tt) took 1520.7 s for the run and 1640.7 s in all. The step stays at
2 ps, the fits' step (doc/notes/loop-timestep.md and loop-start-frequency.md: the step moves the
ring's frequency), so that the held vctrl is the fits' 4.0 GHz point at the same step.
