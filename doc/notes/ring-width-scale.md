# ring: the width-scaled ring ran 11 to 13 % fast

Design review R13 asks for the ring width-scaled by k = 4 (fins x 4, Ro / 4, band capacitors
x 4) with the frequencies kept, so that only the power and the noise move.

## What failed

Scratch decks of benches/vco.py (regulator + ring + both buffers, vctrl through the filter's
impedance; tt, vctrl 0.40 V), the first-cut ring against the same netlist with every fin count
x 4, Ro 6 k -> 1.5 k and the binary bank 0.25 / 0.5 / 1 fF -> 1 / 2 / 4 fF:

| band | first cut (GHz) | x 4 (GHz) | change |
|---|---|---|---|
| 0 | 2.4835 | 2.8062 | +13.0 % |
| 7 | 4.3279 | 4.8297 | +11.6 % |

Not within the ~1 % the scaling was meant to keep.

## Cause

Not every load of an output scales with the ring: the 0.15 fF of wire on every net (cwire) and
the input of each buffer (its 6 fF coupling capacitor into the 2/3-fin input inverter, on p0/n0
and p2/n2) stay as they are. Beside the first cut they were a fixed share of each stage's load;
beside the x4 ring they are a quarter of it, so the stage delay falls.

## Fix

The frequency plan is set by the band bank, which is redesigned anyway for even steps
(doc/notes/ring-band-steps.md): its fixed part Cf (1.57 fF x cfac an output) takes the speed
back and puts band 7 at ~3.9 GHz at slow, vmid. The noise gain of the scaling is kept (the
devices and Ro carry 4x the current); a buffer input that is now a smaller share of the load
also loads the ring less unequally between p0/n0, p2/n2 and the other outputs.
