# Regulator: the OTA ran out of headroom at slow

1. What failed: with an 8-fin (L = 42 nm) PMOS mirror load, at slow (0.665 V, 125 C) and
vctrl = 0.40 V the diode node dm sat 33 mV above the tail; the feedback input was in triode and
vring sat 23 mV above vctrl (.op on a stand-in load). Cause: ss and 125 C raise |Vtp|; 50 uA in
8 fins needed Vsg = 0.43 V. Fix: a wider load.

2. What failed: with a 24-fin load, at slow and vctrl = 0.50 V, vring sat 8 to 46 mV above
vctrl (.op, ring load 0.1 to 0.2 mA, 160 to 320-fin pass). Cause: the input's upper common-mode
limit, vdd - Vsg(load) + Vgs(input) - Vds,sat, is ~0.50 V at slow: the feedback input's Vds
was 15 mV. Fix: 48-fin load (Vsg ~0.30 V at slow): vring 0.501 V at vctrl = 0.50 V, slow.
The lower limit is the tail: 128-fin inputs keep Vgs ~0.22 V, the tail ~0.1 V at 0.30 V.
