# "timestep too small" at fast that moves with the order of the same equations

What failed: after the filter's R went from 2.0 to 1.975 kOhm (doc/notes/wire2-bandwidth-margin.md),
the doubled-wire sweep's ring bench at fast (`make wire2` on c625e6f, 2026-12-22) stopped in
the deck of band 7 at vctrl 0.300 V, 1.869 ns in: "Timestep too small ... timestep = 6.25e-24:
trouble with node en_b". The same bench had run through on 77c05af, whose only difference in
that deck is the 2.0 kOhm of the vctrl source (benches/vco.py, R_SRC). The start-up bench's
second run at fast stopped the same way (doc/notes/startup-fast-timestep.md).

What the stop is, on scratch copies of that deck (one ngspice each, 14 s for all):

| copy | result |
|---|---|
| as written | stopped at 1.869 ns |
| itl4 = 200, or abstol = 1e-10 | stopped at 1.869 ns |
| reltol 1e-3 in place of 1e-4 | stopped at 5.72 ns |
| the source at 2.0 kOhm, or vntol = 1e-5, or rshunt = 1e12 | ran through |
| the bench drivers' lines after the blocks' lines | ran through |
| every element line in reverse order | ran through |

The step of every such stop is one eighth of ngspice's smallest (1e-11 of the largest step):
the step was cut to the smallest and failed there too, where every node with capacitance is
held by it, and the node named is the deck's first free node (en_b here, ref_b or the bias
block's first node in the start-up deck). Two hundred Newton iterations do not help; a change
that leaves the circuit as it was (the order of its lines) or moves it by a part in a hundred
(2.0 against 1.975 kOhm in a source resistor) decides whether the run stops, and when. So the
stop is numerical, not the circuit: the stopped deck and the reordered one are the same
equations. Which device's evaluation fails at the smallest step is not found: the runs seen
are all at fast (ff, -40 C).

Fix, numerical, in one place: model/spice.py's run(), through which every bench runs ngspice,
runs a deck that stopped with "timestep too small" once more with its element lines in reverse
order (reordered(): the title, comments, dot lines and the insides of .subckt and .control
blocks stay in place), and keeps the first run's deck and log beside as NAME.first.sp and .log.
A second stop fails the run as before, and the benches' own fallbacks (the wake and start-up
benches' 1 ps rerun, the preset bench's 0.1 ns rerun, the divider bench's 1.25 ps rerun) come
after it. Tests: tests/test_spice.py (the reordered deck is the same circuit and gives the
same figure; a second stop fails and keeps the first run's files).

Not every stop at fast is of this kind. In the whole run of .ci/run on d339e65 (stopped by
hand in its start-up bench, doc/notes/startup-fast-timestep.md) the divider
chains' deck at fast (the divider bench's, and the copies in the model and loop benches)
stopped at the 2.5 ps step in both orders at nearly the same time (0.69875 ns in both orders
in the divider bench; 1.94875 and 1.95035 ns in the model's and loop's), naming the clock
driver's node first and then another; that deck's own rerun at 1.25 ps carries it, as before
the reordering (doc/notes/div-deck.md). So did the preset bench's settle deck at fast, at
113.858 ns in both orders of the whole run on cfc0595, which its 0.1 ns rerun carries
(doc/notes/preset-fast-timestep.md). The reordered try costs such a deck one run more.
