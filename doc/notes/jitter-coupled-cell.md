# jitter: the estimate at slow rose with the coupled-input cell

Seen: random jitter at slow (model bench, `signoff sim signoff/mulvane.toml model --corner slow`)
3.596 ps with the coupled-input cell and Ro 1.6 k (build/ac/r16_model_slow: ring 3.066, R 1.40,
regulator 1.24, pump 0.17 ps), 3.573 ps with Ro 1.7 k (ring 3.145), against 3.26 ps in the whole
run on d814354 with the cell before (ring 2.75, R 1.31, regulator 1.14). The row (4 ps) is met;
the stretch row (3 ps) and the plan's "no worse than 3.06 ps" are not.

Cause: not isolated. The loop bandwidth at slow rose (8.66 MHz against 7.35), which by itself
lowers the ring's in-band share, so the ring's own phase noise rose: its main devices now switch
around a gate level at the switching point with about 0.8 of the swing (both devices
conduct over more of the edge), and Ro is 1.6 k (was 1.5 k). The estimate leaves out the
coupling network's own noise (Ra, Rb, vbias; arithmetic in model/jitter.py, under 0.5 % of Ro's
share) and runs the ISF kicks on p0, d_p0, p1, d_p1 only.

Fix: none yet; open (the stretch row is printed and gates nothing; the datasheet carries the figures).
