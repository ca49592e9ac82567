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
