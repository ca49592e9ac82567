# ring: without the en forcing the ring can wake latched

Question: does the ring need en? The loop of eight single-ended inverters (last stage crossed)
has static p = n states; the cross-coupled pairs are meant to make them unstable.

Run (scratch, not a committed bench): the deck of benches/vco.py at tt, vctrl 0.40 V, every
node from 0 V (`uic`), bias and regulator enabled at 1 ns, ring en held high from t = 0 (the
forcing devices never act), 48 ns; mismatch seeds as in the buffer and wake benches
(delvtrand per device, 15 mV sigma). State of p0, n0, p1, n1 over 40 to 48 ns:

| band | seed | p0 (V)       | n0 (V)       | p1 (V)       | n1 (V)       | p0 cycles | state       |
|------|------|--------------|--------------|--------------|--------------|-----------|-------------|
| 3    | none | 0.338        | 0.338        | 0.050        | 0.050        | 0         | latched p=n |
| 3    | 1    | 0.006..0.388 | 0.005..0.390 | 0.00..0.398  | 0.00..0.400  | 24        | running     |
| 3    | 2    | 0.005..0.411 | 0.006..0.416 | 0.00..0.425  | 0.00..0.423  | 27        | running     |
| 0    | 1    | 0.006..0.387 | 0.006..0.388 | 0.00..0.397  | 0.00..0.398  | 19        | running     |
| 7    | 1    | 0.051        | 0.049        | 0.387        | 0.248        | 0         | latched p=n |

(Running cases oscillate differentially: n0 rises half a period after p0.) The symmetric start
stays latched (no mismatch breaks the tie), and band 7 with seed 1 stays latched although the
mismatch breaks the symmetry: the 3 + 3-fin cross-coupled pairs do not make the p = n state
unstable when the capacitors are out. Hence en: while en = 0, p0 is held low and n0 high
(35 mV and 0.294 V at vring 0.401 V, tt, from the wake bench), one differential state from
which the ring starts on release. The wake bench runs every band with the forcing.
