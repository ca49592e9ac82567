# Preset path: vmid reached C1 through 5.4 kOhm at slow (design review R15)

What failed: from all nodes at 0 V, vctrl settled to 1 mV of vmid in 3567 ns at slow, against
the logic's PRESET_WAIT of 256 reference cycles (1.024 us). The path that charges C1 measured
5426 Ohm at slow (preset bench, `signoff sim signoff/mulvane.toml preset --corner slow`, on
the first-cut filter: vmid gate two 8-fin transmission gates in series, R bypass 4 fins; vmid
pass gate 256 fins at L = 42 nm).

Cause: the gates pass ~0.4 V with a supply of 0.665 V, so each half has only 0.27 V (NMOS) or
0.38 V (PMOS) of gate drive: one 1-fin transmission gate is about 13 kOhm at slow (scratch
.op, 1 mV across, node at 0.38 V, slow header). 8 fins are ~1.6 kOhm each, two of them in
series plus the 4-fin bypass ~3.3 kOhm, before vmid's own 790 Ohm. The first cut's sizes were
an estimate, never simulated.

Fix: vmid gate 2 x 256 fins, bypass 192 fins (the filter's presetb inverter 8 fins for their
704 fins of PMOS gate); vmid's pass gate 512 fins at L = 21 nm (it carries no DC current, so
vmid's value is unchanged: 0.41149 / 0.38183 / 0.43947 V). vmid's divider and switches, which
hold most of the rest (659 Ohm at slow), were left as they are: they set vmid's ratio, and the
band search's figures were taken at these vmid values.

Figures after the fix (preset bench, tt / slow / fast): path 584 / 828 / 414 Ohm, of which
vmid 464 / 659 / 333 Ohm; settle 373 / 609 / 219 ns; leakage out of vctrl in standby at
0.40 V about 0.5 / 0.8 / 0.7 nA (5 nA budget), almost all of it the filter's gates; the stack
keeps it there (a single 1-fin gate with 0.4 V across leaks 1.8 nA at slow). Cost: 3 to 4 mV
of charge injection into vctrl when preset falls (inject_mv), and the preset pin now drives
~1260 fins of gate in the two blocks.
