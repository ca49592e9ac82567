# start-up bench at fast: "timestep too small" on the reference driver after the release

What failed: `signoff sim signoff/mulvane.toml startup --corner fast` (after merging the x4
ring and the widened preset gates). The held preset run went through; the second run (trap,
chgtol 1e-17, itl1 500, from the held run's node voltages) stopped 5.73 ns in, after the ring's
release, with "Timestep too small ... trouble with node xref_d1.n_m0_d": the internal drain of
the first kit inverter of the bench's reference driver, the node of design review R12 at fast.

Cause: as in doc/notes/loop-timestep.md: a sub-node of the kit's extracted INVx2 in the
reference driver, of femto-second time constant, at -40 C; not the PLL.

Fix (not yet run): drive ref through benches/drive.py's PLAIN_INV cells (the loop bench's
reference driver: the same fins, L and lumped capacitance, no sub-nodes) in the top deck of
benches/wake.py, then rerun startup and wake at fast. Open.

Again, 2026-12-21, with the pump's standby parks and servo (the whole run of .ci/run on
5c78248): the held run went through; the second run stopped 22.86 ns in at the 2 ps step
("timestep too small", node ref_b, the reference driver's node), after the ring's and
buffers' release. On the refit ring before the pump's change the bench had run through at fast
(doc/notes/wire2-band-step.md). The same family as the wake bench's edge run, which runs once
more at 1 ps when the 2 ps run stops (WAKE_STEPS in benches/wake.py). Fix, numerical: the
start-up bench's second run takes the same two steps (steps=wake.WAKE_STEPS). The driver mend
above is still not made.
Run after the fix (`signoff sim signoff/mulvane.toml startup --corner fast` on 5c78248's
netlists with the fix, 2026-12-21): the 2 ps run stopped again and the 1 ps run went through;
failed 0, vctrl_err_mv 0.0017, start_ns 2.103, fb_err_pct 0.0001, f_ring 4.751 GHz in band 4;
1367.8 s of CPU (977 s in the whole run on 9048ba7).

Again in the whole run of .ci/run on b235c94 (2026-12-21): the 2 ps run stopped, and the 1 ps
run had not finished after signoff's 30 minutes of wall time under the run's load, so the
start-up rows at fast read no value and the run ended in FAIL.

What the stop is, from scratch copies of that fast second-run deck (2026-12-22, one ngspice
each, CPU in brackets):

| copy | result |
|---|---|
| as written (no shunt) | stopped at 22.855 ns, node ref_b (187 s) |
| itl4 = 100 | stopped at 22.855 ns, node ref_b |
| the PLL's instance line ahead of the bench drivers | ran through (371 s) |
| the same with itl4 = 100 | ran through (371 s) |
| a 1e10 Ohm shunt on every node | ran through (368 s) |

and, on the deck of the bench with the shunt in both runs (its held run ends a little
differently), stopped at 44.749 ns, node ref_b; with the PLL's line first, stopped at 14.643 ns,
node xpll.xbias.enb (a static node at 0 V); with 1 fF added on ref_b, ran through (429 s); in
gear, ran through (629 s). Every stop ends at the same step, 2.5e-24 s: one eighth of ngspice's
smallest step (1e-11 of the largest, 2e-23 s), so the step was cut down to the smallest and
failed there too; the node named is each time the first free node of the deck in its node order (the reference driver's first
output, or, with the PLL first, the bias block's first node). Such a stop, whose time and
presence move with the order of the same equations, a shunt or a femtofarad on a static node,
is numerical. Every node voltage over the last 50 ps before the 44.749 ns stop (the same deck
again, written from 44.70 ns): the divider buffer (xbdiv) was switching, dclk rising through
0.13 V from -0.013 V, as at the loop bench's stops at fast (doc/notes/loop-timestep.md); static
dynamic nodes of div678 sat beyond the rails (m2 at 0.826 V, fn1 at -0.066 V, charge kept at
-40 C), and no node was outside -0.07 to 0.83 V. Which device's evaluation fails at the
smallest step is not found.

Fix, numerical: both runs of the start-up bench carry the wake bench's shunt (WAKE_RSHUNT,
100 pA/V on every node), as the wake bench's own runs of the same top deck do (vctrl is held by
the preset through the bench, and the shunt moves none of its figures by more than a small
fraction of its row), and the 1 ps rerun stays. Runs (`signoff sim signoff/mulvane.toml
startup --corner tt,slow,fast -j 3` on 77c05af, 2026-12-22): tt and slow ran through at 2 ps
(341.5 and 301 s of CPU); at fast the 2 ps run stopped at 44.749 ns and the 1 ps run went
through (925.5 s of CPU against 1367.8 s without the shunt); failed 0 at every corner,
vctrl_err_mv 0.0009 / -0.0021 / 0.0017, start_ns 2.495 / 2.827 / 2.103, f_ring 3.972 / 3.494 /
4.751 GHz. With the wire load doubled (make wire2 on 77c05af) the fast run went through at
2 ps (480 s). Open: the device behind the stop.

Since then every run that ngspice stops with "timestep too small" runs once more with its
element lines in reverse order, before any bench's own fallback (model/spice.py;
doc/notes/fast-timestep-order.md): for this bench the 2 ps run is tried twice before the 1 ps
run. The shunt stays, as in the wake bench's runs of the same deck.

And again, in the whole run of .ci/run on d339e65 (2026-12-22): at fast the 2 ps run stopped,
the reordered 2 ps run stopped too, and the 1 ps run had not finished when the run was stopped
by hand, 30 minutes into the bench (its time-out; the held run alone took 4 minutes of wall
time under the run's load). Count of the second run at fast at 2 ps: stopped in 5 of 7 runs
(the whole runs on 5c78248, b235c94 and d339e65, the scratch run on b235c94's bench and the
bench with the shunt on 77c05af); ran through in the two doubled-wire sweeps (77c05af,
c625e6f). At 1 ps it ran through in both runs that went to their end. So with fast devices the
second run takes 1 ps from the start (benches/startup.py, STEPS_FF), the step that holds there,
and the bench's time-out is 45 minutes, as for the other benches of the top deck. In the whole
run of .ci/run on cfc0595 it then ran through at fast at 1 ps in 691.8 s of CPU (505.9 / 448.0 s
at tt / slow at 2 ps), failed 0 at every corner.
