# Wake bench: the latched-wake cases stopped on vring's kick from the ring's own release

Failure: `signoff sim signoff/mulvane.toml wake --corner tt --out build/signoff/wake_tt` (commit
a04dc05) printed every figure of the phase-aligned wake and the standby point, then stopped in
its first latched-wake case: "wake_b0_s0: vring 0.412 V at release (0.400 V 5 ns before): not
up". The fast run of the same revision stopped the same way (0.411 V), so the bench exited
non-zero at both corners and signoff took none of its rows.

Cause: the bench's guard read vring at the ring_en pin's crossing of vdd/2. By then the en edge
itself has kicked vring through the ring's 32-fin hold devices. In the tt case's waveform
(regulator-and-ring deck, band 0, nominal) vring is 0.4005 V from 38 ns to the release's source
edge at 40.00 ns, 0.4030 V at 40.02 ns and 0.4169 V at 40.03 ns, when the pin crosses (40.0235
ns): the regulator had settled; the 12 mV is the release's doing. The guard's checks (within 50
mV of vctrl, moved under 5 mV over the last 5 ns) were written before the ring's hold devices
were scaled with the ring.

Fix (benches/wake.py, case()): vring is judged at the release's source edge T_RING and 5 ns
before it, and the pin must cross within 0.2 ns after T_RING (else the bench fails). The limits
of the guard are unchanged.

Then, part 1 alone at fast (the bench's case() for all twelve cases, in a scratch harness on
the header and cells of the fast wake run above): bands 0 to 2 woke (3.28, 3.07, 2.89 ns), and
band 3 stopped 2.35 ps into its run from 0 V (uic): "Timestep too small ... trouble with node
en_b", the en driver's first inverter output, the driver-node stop met at fast since the bench
drivers became plain inverters (the model bench's ring-start deck, design review R12). Fix,
numerical: a case that trap stops on "timestep too small" runs once more in gear. Gear damps a
ring's growth and cannot start a latched ring, so a case that oscillates in gear did oscillate;
one that latches in gear would need another look. Result: doc/datasheet.md, Wake.
