# buf: the input inverters sit at their switching point while the ring is stopped (open)

What was seen: the buffer is AC-coupled (Cc) into inverters self-biased by Rf, so with the ring
held (ring en low: p0 low, n0 high, static) or in standby (every enable low, vring at 0 V) the
input inverters rest at their switching point: crowbar current in every inverter of the chain,
outputs near mid-rail (a mid-rail clock into the divider), and a metastable operating point
(5 ps transient steps fail in the whole-loop deck).

Run: operating point of the ring bench's deck (bias, regulator, ring, output buffer into 20 fF,
divider buffer into 2 fF) at tt with both buffers on their own 0.7 V source
(build/ringwork/scratch/bufidle/run.py, the committed analog/*.sp):

| state                                   | two buffers' supply current | outp   | dclk    | yp, wp (output buffer) |
|-----------------------------------------|-----------------------------|--------|---------|------------------------|
| ring held (en 1, ring en 0, vctrl 0.40) | 421 uA                      | 0.576 V | 0.576 V | 0.352, 0.339 V        |
| standby (en 0, ring en 0)               | 288 uA                      | 0.576 V | 0.000 V | 0.352, 0.339 V        |

Cause: AC coupling carries no DC state, so a stopped ring leaves the buffer with nothing but its
own bias.

Fix (not built; needs a port, so the agreed port list and the top level change): an enable pin
on buf (ring en): a 1-fin NMOS from each input node x to vss, gated by the inverted enable,
puts the input inverter's output high and every later stage at a rail (leakage only; Rf then
carries vdd/Rf = 3.5 uA per side, which a series switch in Rf's path removes). Cost: one
port and its wiring, one enable inverter and two or four minimum devices per buffer, the switch's
junction load on x (its effect on swing not run yet), and the bias point's recovery
after release, Rf (Cc + Cin) ~1.5 ns, during which outp is not yet a clean clock.
