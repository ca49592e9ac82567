# cosim bench: the held ring costs as much a step as the running one

What failed: the budget plan for the cosim run. It took the whole PLL at about 12 s of CPU a
simulated ns with the ring running and assumed the 36 ns of the wake before the ring's release
(reg_en at W, ring_en at W + 8) would be cheap. A scratch run of the bench's deck to reference
edge 14 (band 5, vctrl 0.3935 V, signoff's tt header, on 590417a, 2026-12-22) took 567 s of CPU
for 58.6 ns: 40640 steps, 14 ms each, held or running alike.

Cause: with the ring held, trap still steps at the largest step, 2 ps (loop.TSTEP; 1.89 ps on
average over 5 to 36 ns), and a step of the whole deck costs the same whatever moves. Once the
ring runs, steps are 1.0 to 1.3 ps on average (15572 steps from 36 to 52 ns, 5973 from 52 to
60 ns with the dividers running).

Fix: the stop edge is set from the step count (STOP_EDGE in benches/cosim.py): 34 reference
edges, about 95 000 steps. The step stays at 2 ps, the fits' step (doc/notes/loop-timestep.md
and loop-start-frequency.md: the step moves the ring's frequency), so that the held vctrl is the
fits' 4.0 GHz point at the same step.
