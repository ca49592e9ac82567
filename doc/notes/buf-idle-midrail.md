# buf: the input inverters sit at their switching point while the ring is stopped (fixed)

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

Fix (design review R14): an enable pin on buf (buf_en at the top level, which the logic raises
with ring_en and lowers in standby). en = 0 opens a 1-fin transmission gate in series with each
Rf and parks each input node with a 1-fin device (xp to vss, xn to vdd, the states of a ring
held with p0 low and n0 high): every inverter then sits at a rail and Rf carries nothing.

Figures (buffer bench, `signoff sim signoff/mulvane.toml buffer --corner C`; each buffer on a
supply of its own, en low, ring held or its supply off; worst of both buffers and both states):
see the buffer's netlist header (analog/buf.sp) for the three corners. At tt 7.6 nA per
buffer against 144 uA (half of the two buffers' 288 uA above), at slow 217 nA, with outp and
outn within 0.1 mV of their rails.
After en rises the bias point comes back through Rf: full swing at the steady duty 3.9 ns
after the en pin at slow (inside the 16 ns the logic gives before the dividers run).
