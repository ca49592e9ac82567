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
