# Regulator bench: "Timestep too small" at fast

What failed: the ring runs at fast (ff, 0.735 V, -40 C) stopped shortly after ring_en rose
(30.6 to 36.6 ns) with "Timestep too small ... trouble with node xen_d1.n_m0_d", the output of
the first kit inverter driving en, static and low at that time. With an ideal en source the
same stop moved to the ring_en driver's first inverter (xring_en_d1.n_m0_d): always the first
inverter of a drive.ctrl() chain with its input exactly at vdd and its output at 0 V.
Tried on the same deck (30 ns of run each): trap -> stop; gear -> stop; gear with rshunt=1e12,
gmin=1e-10, itl4=100, abstol=1e-10 or vntol=1e-5 -> stop; gear with reltol=5e-4 -> stop on
another tone set; gear with a 2 ps step -> ran; gear with chgtol=1e-16 -> ran (with or without reltol=5e-4).
The pump bench met the same stop (pump-timestep.md) and the same cure.

Cause: the step control on charge: the kit cells' extracted parasitics put ~0.001 to 0.1 fF
on nodes that sit at a rail; with the default chgtol (1e-14 C) the truncation-error estimate
on those nodes did not settle when the ring started.

Fix: the ring decks run `.option method=gear chgtol=1e-16` at the 5 ps step, the vmid
decks (100 pF started by .ic, 0.5 ns step) chgtol=1e-17; the failing deck then ran to its end. Gear's damping at 5 ps is below 0.2 % per cycle at 1.5 GHz.
