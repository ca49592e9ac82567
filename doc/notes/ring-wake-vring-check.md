# wake bench: "vring not on vctrl" under mismatch

What failed: `signoff sim build/ringdev.toml wake --corner tt` (the bench's scratch
configuration, see the ring report) stopped at case band 0, seed 2: "vring 0.424 V at release,
not on vctrl". The eight nominal cases before it had passed the check (vring 0.401 V).

Cause: the bench's own check, not the circuit: with 15 mV sigma on every device the regulator's
input pair has an offset of tens of mV, so vring settles 24 mV above vctrl; the check asked for
10 mV (then 20 mV).

Fix: vring counts as up when it is within 50 mV of vctrl and has moved less than 5 mV in the
5 ns before release (settled), which is what the control logic waits for.
