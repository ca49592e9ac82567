# jitter: the ISF fit stopped on a doubled crossing at a kicked node

What failed: the first kicked transient (scratch command bench at slow, band 7, vctrl 0.43 V,
`signoff sim build/dev.toml jdev --corner slow`) ran to its stop time, but the edge fit stopped
with "edge series 4 skips or repeats a cycle": p1's rising crossings held one extra edge at
56.6 ns.

Cause: a 0.2 fC kick that lands on p1 while p1 is crossing vring/2 pushes the node back over
the threshold, so the crossing is counted twice. The fit indexed cycles by counting every edge
of the series, and the period came from the median spacing of all of them.

Fix: the fit reads only edges inside its reading windows (from 1.2 cycles after a kick to the
next kick), takes the period from the unkicked cycles before the first kick, and indexes each
edge by rounding its time over that period (a fraction more than 0.25 from a whole cycle is
still an error). The same waveforms then gave the ISF with a fit residual of 12 fs rms. Tested
on synthetic edge series with known steps (tests/test_jitter.py).

The same run also showed that the ring's supply-current probe had been written first in the
waveform file, ahead of the node voltages the reader expected; the probe now follows them.
