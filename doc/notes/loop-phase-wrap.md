# loop: phase margin read from a wrapped angle

What failed: `closed_loop()` with a long sampling delay (fref = 10 MHz, Tref/2 = 50 ns) gave a
phase margin of about 270 deg instead of raising as unstable (tests/test_loop.py,
test_unstable_loop_fails, `python3 -m pytest -q tests`).

Cause: the margin was taken as 180 + np.angle(G(j wc)); np.angle folds into -180..180 deg, so a
loop phase of -270 deg read as +90 deg.

Fix: `open_loop_phase_deg()` sums the phases of the terms (two integrators, zero, C2 pole,
regulator pole, delay), unwrapped; the margin uses it. test_phase_is_unwrapped_and_matches_g
checks it against arg G and past -270 deg.
