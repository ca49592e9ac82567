# The whole run past two hours: the cosim's run started last, the model fault rerun whole

Seen: the whole run of .ci/run on b86a2cd (2026-12-25 02:11 UTC, fresh clone, empty HOME, the
machine otherwise idle) took 7768 s: spec 6026 s, faults 1727 s. The cosim bench started
2266 s into the spec stage and ran alone for its last 777 s; fault_circuit_model reran the
whole model bench at three corners, two at a time, for most of the faults' 1727 s.

Cause: signoff starts the runs in the order of the rows, the locked rows first; the cosim's
rows are the project's, so its single 181.6 ns whole-PLL run (3760 s of wall time with eight
runs at once) started behind every locked row's run. The model fault changes the filter's C1,
which 6 of the model bench's 47 decks at slow reach; the other 41 (ring, regulator, divider,
start, the ISF at slow) ran again as they were. And several benches run the same decks at
the same corner: the loop, cosim, loop14 and ripple benches the same search and line decks,
the loop and model benches the same pump and divider decks (57 of 756 decks, 1638 s of their
wall time, on b86a2cd's run folders).

Fix: (1) model/simcache.py, a store of finished runs in build/simcache: spice.run takes a
deck's run from it when the same deck has run, keyed by the deck after its title, every
included file read in place with only the subcircuits the deck places, the simulator and its
.spiceinit, and the files the deck names (cosim.vvp); a failed run stores nothing; each bench
prints sim_store_runs. A fault's copy of the project holds the store, so the model fault
reruns only the decks that reach the patched C1. (2) the loop bench at tt, N = 16 (the row
power's, started at the stage's start) runs the cosim bench as a process of its own from its
start and prints its figures as cosim_*; rows cosim_lock and cosim_sequence read them.

Run: .ci/run on 4c8ea54, 2026-12-25 06:48 UTC (fresh clone, empty HOME, machine otherwise
idle): SIGNOFF OPEN, spec 4636 s (68 of 74, the same six misses, all pending), faults 519 s (4
of 4 caught; the model fault's reruns 300 s of CPU over three corners, 98 of their decks from
the store, peaking 6.398 / 5.652 / 6.902 dB as on b86a2cd), CI wall time 5174 s. Every row's
figure equals b86a2cd's (the README's table, regenerated, differs only in its run line). Not
met: 45 minutes (signoff/pending ci_budget).
