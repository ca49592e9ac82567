# ring: no operating point in band 7 (floating capacitor plates)

What failed: the first band bank (output -> NMOS switch -> capacitor to vss) gave no DC
solution with every capacitor out (band 7): gmin and source stepping failed and the transient
stopped at its first point, "Timestep too small; initial timepoint: trouble with node
x1.b2x". Bands with the capacitors in ran. Scratch deck, plain supply on vring, tt, 0.35 and
0.40 V.

Cause: with a switch off, its capacitor's plate is tied to nothing but the switch's off
leakage and gate leakage, so its DC voltage is not defined well enough for the solver.

Fix: a minimum NMOS on every plate, gate on the band bit itself (true when the switch is off),
grounds the plate while its capacitor is out. The bank then solves in every band; the device
adds one fin of junction to the plate, nothing to the ring's nodes.
