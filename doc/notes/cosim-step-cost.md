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

## The running ring's steps: ngspice cuts trtol when a deck holds XSPICE bridges

What failed: the run's cost once the ring runs. The bench's run on c59550d (`signoff sim
signoff/mulvane.toml cosim --corner tt`, 2026-12-22) took 1421.6 s for 101065 steps (14.1 ms
each) to reference edge 28: 2110 steps every 4 ns while the ring is held (the 2 ps largest
step), 4000 to 4370 every 4 ns once it runs (0.92 to 1.0 ps a step). The loop bench's lock
deck, the same transistors, options and 2 ps largest step without the logic, takes about 1.65
ps a step.

Cause: ngspice sets the truncation tolerance trtol to 1 (from its default 7) when a deck holds
XSPICE event instances, unless `xtrtol` says otherwise; the cosim deck's adc_bridges and
d_cosim are such instances. Scratch decks of the loop bench's lock deck (band 5, vctrl 0.3935
V, pump off, 8 ns, signoff's tt header and cells of the run on c59550d, 2026-12-22): without a
bridge 4840 time points, 15662 iterations, outp 4.002295 GHz over the last 3 ns; with one
adc_bridge on ref (its output unused) 11262 points, 34304 iterations, 4.002358 GHz (+16 ppm);
the same with `set xtrtol=7` 4840 points, 15662 iterations, 4.002295 GHz, the plain deck's run
to the digit. Four bridges (ref, fb, lup, ldn) or 1 ps bridge delays gave 11277 points: the
bridges' presence, not their inputs, sets the step.

Fix: the cosim deck sets `xtrtol` to 7 before its transient (benches/cosim.py, XTRTOL), so
that its analog part integrates as the loop bench's transistor decks do; the logic's clock
still follows the ref pin within one step, as before. tests/test_cosim.py holds the known
answer: a 1 GHz sine into an RC at a 1 ns largest step takes 138 points alone, 266 with an
adc_bridge, 138 with the bridge and xtrtol = 7.

Shown by (`signoff sim signoff/mulvane.toml cosim --corner tt`, 2026-12-22, with xtrtol = 7):
a scratch stop after edge 42 (d5481e3 with STOP_EDGE 42) took 92344 steps, 2018 every 4 ns
held and 2150 to 2250 every 4 ns running, 1321.9 s for the run and 1429.4 s in all; after
edge 50 (the same in a copy of the tree, fits on one worker) 1544.4 s and 1648.4 s. The errors
at the compared edges moved by under 0.5 ps against the run on c59550d (143.58 / 143.32 ps at
the first comparison, -29.06 / -28.82 ps at edge 28). The bench now stops after edge 45
(STOP_EDGE), 30 cycles after cp_en, for less CPU than edge 28 took before.
