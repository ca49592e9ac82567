# ring: en forcing and the forcing devices' strength

The loop of eight single-ended inverters (last stage crossed) has p = n states that the
cross-coupled pairs must break. en = 0 pulls p0 to vss (NMOS, gate enb at vdd) and n0 to vring
(PMOS, gate en at 0), so the ring is held in one differential state and starts from it.

What failed (scratch, plain supply on vring, tt, 0.40 V, en released at 0.2 ns): with forcing
devices of 2 fins and a main cell of 12/18 fins behind 3 kOhm, p0 stayed at 40 mV for the whole
8 ns run in all four decks of the balance sweep: no oscillation.

Cause (not isolated further): each forcing device fights one main inverter, since the crossed
input always disagrees with the forced pair; 2 fins against a 12-fin main NMOS cannot set the
held state, and the ring was left in a state it did not leave.

Fix: 8-fin forcing devices; the fight current is limited by Ro (vring / 6 kOhm, ~70 uA at
0.40 V), well below what 8 fins carry, and the same devices held off sit on the other seven
outputs so that every output has the same load. Shown by the wake bench (latched_cases).
