# Preset bench: "Timestep too small" at fast on a kit driver's static node

What failed: at fast, the preset bench's settle run (trap or gear, 1 ns largest step) stopped
with "Timestep too small ... trouble with node xpreset_d1.n_m0_d" at 11 to 106 ns, long after
the preset pin had switched; its droop run (standby, vctrl started at 0.40 V by .ic) failed
its transient operating point on the same node. tt and slow ran.

Cause: a tolerance failure on an internal drain of the first kit inverter of the preset pin's
driver, static at the time, at -40 C (the same node kind as in doc/notes/ring-fast-timestep.md).
Gear with reltol 1e-4, a larger driver (INVx4), itl1 = 500 and rshunt 1e11 with trap all
still stopped (scratch copies of the fast decks).

Fix, numerical only: the settle run takes a 0.5 ns largest step (runs through; 0.2 ns too,
at three times the CPU); the droop run sets rshunt = 1e12 (0.4 pA at 0.40 V, a thousandth of
the leakage it measures). Check: the droop it gives agrees with leak x 10 us / (C1 + C2):
0.084 mV against 0.68 nA x 10 us / 82 pF = 0.083 mV at fast.
