# cp: up and down currents parted by 20 % at the top of the window (plain mirrors)

What failed: the first-cut pump was a plain NMOS mirror (down) and a PMOS mirror fed from it
(up). A DC run of the two mirror outputs at 10 uA, 2 fins, L = 84 nm (tt) gave 10.2 uA (NMOS)
against 8.3 uA (PMOS) with the output at 0.50 V, and 6.6 uA for the PMOS at slow: the
PMOS has only 0.17-0.20 V across it there, and FinFET output resistance barely rises with L
(L = 42 to 168 nm moved the 0.3-0.5 V slope by under 1 uA of 10).

Cause: drain-induced barrier lowering and channel-length modulation of the sources, opposite
in sign for the two sides as vctrl moves; longer L does not help on this kit.

Fix: a replica loop (analog/cp.sp): a half-size copy of the up source and its on switch into a
half-size copy of the down sink and its on switch; a five-transistor amplifier drives the PMOS
gate so that their junction sits at vctrl. The PMOS current then equals the NMOS current at
the present vctrl with the main pair's drain voltages. Measured after the fix: ramp_up and
ramp_dn of the pump bench (mismatch_pct, `signoff sim signoff/mulvane.toml pump --corner tt`
and slow, fast).

Second failure, at slow: with the replica loop, the up current still fell from 32.5 uA at
0.41 V to 27.2 uA at 0.50 V (held-up ramp, slow, scratch deck): the replica amplifier's output
could not take pg below ~0.22 V (its tail sits at vctrl less one Vgs), and the 16-fin source
then ran out of Vsg with 0.10 V across it. Fix: up source 32 fins (replica 16), up switches 12
fins (replica 6), amplifier pair 8 fins: the same ramp then held 32.3-32.7 uA from 0.33 to
0.49 V (down side 33 uA).

Third failure, under threshold mismatch: the replica loop matches the up current to the
replica's down current, not to the main one, so the offsets of those four devices (near weak
inversion, with no headroom in the window for more) parted up and down by up to 2.5x at the
match bench's seed 3, and the static phase offset reached -73.5 ps. Fix: a servo on the dummy
node trims half of the down sink to the up current between pulses (Match bench: a static
phase offset of -74 ps under mismatch, its fix).
