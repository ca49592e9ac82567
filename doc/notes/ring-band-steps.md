# ring: even band steps (design review R11), and three failures on the way

Target: every step between adjacent bands <= 8 % at the corner's vmid (0.411 / 0.382 /
0.439 V at tt / slow / fast), at all three corners, with range, overlap and the search's reach
kept. All figures below are from scratch decks of benches/vco.py (regulator + ring + both
buffers, the width-scaled x4 ring, vctrl through the filter's impedance) unless a bench is named.

## 1. Binary weights cannot do it

With three binary capacitors on a fixed load C0, band b adds (7 - b) units: f ~ 1/(C0 + A_b)
steps by 1 + u / (C0 + A_b), largest at the top band and smallest at the bottom, and the 3 -> 4
step is set by C4 - C2 - C1 alone (the first cut's 2.2 to 14.5 %). Free weights help only
partly: the unit step occurs four times (bands 7-6, 5-4, 3-2, 1-0) at four different totals,
so if the top step is held at 8 % the bottom one is ~5 %, and the seven steps then multiply to
less than the span the corners need (below).

Fix: a thermometer. The band code is decoded to seven lines in_j = (band < j); segment j is in
while in_j is high, so each band step removes exactly one segment, and each segment is sized
for its own step: equal ratios need segments that grow geometrically from the top band down.

## 2. The decoder's stack nodes: no operating point at fast

First decoder: static NOR3 / NOR2 / AOI21 / INV / OAI21 / NAND2 / NAND3 on vdd. The fast deck
(ff, -40 C) found no operating point: "gmin stepping failed", "source stepping failed", then
"timestep too small" on the bench's drive inverter. Cause: the inner nodes of series stacks
float in DC whenever both devices around them are off (band 0 turns off every NAND stack), and
the OSDI transistors add no gmin across their junctions (the divider's note on floating nodes
saw the same). Fix: two-input gates only (NOR2 / NAND2 on the pre-decoded b1 b0 and b1 | b0),
and the inner node of each stack tied to the opposite rail by a 1-fin device on the gate of its
rail-side device: when that device is off the gate's output is at the same rail, so the tie
never fights the output and draws no static current. With it the fast deck converges (band 0
at vmid: 3.490 GHz).

## 3. Segments from a 1/C law: the top steps over 8 % at slow

Seven 1 fF segments, no fixed part (vmid of each corner, bands 0 / 7):

| corner | band 0 | band 7 | ratio | C0 from f ~ 1/(C0 + A), fF |
|---|---|---|---|---|
| slow | 2.4267 | 4.5159 | 1.861 | 8.1 |
| tt | 2.8240 | 4.9545 | 1.754 | 9.3 |
| fast | 3.4904 | 5.7116 | 1.637 | 11.0 |

Slow has the largest relative bank (its capacitors at 1.2x cfac against the devices' own
capacitance), so its steps are the largest: the bank is sized at slow. Segments from the 1/C
law with C0 = 8.13 fF, r = 1.076 and a fixed part of 1.27 fF gave, at slow, steps of 7.56,
7.58, 7.83, 8.01, 8.18, 7.89, 8.09 % (band 0 -> 1 first), fast 6.23 to 6.53 %: over 8 % in
the top half. Cause: the period is not linear in the added capacitance (the devices' share of
the edge grows at the light end), so the top bands step further than the law says; the 3- to
5-fin rounding of the switches adds about +-0.2 %. Fix: a quadratic fit of the measured period
against the added capacitance at slow (residue <= 0.2 %), and the segments solved on it for
equal ratios r = 1.076 with band 7 at 3.90 GHz: Cf 1.57 fF, segments 1.129, 1.036, 0.952,
0.876, 0.806, 0.743, 0.685 fF. Scratch decks at slow, vmid, bands 7 down to 0: 3.922, 3.643,
3.388, 3.153, 2.927, 2.721, 2.529, 2.348 GHz, steps 7.46 to 7.74 %. The ring bench's figures
at the three corners are in the datasheet.

## Reach: what even 8 % steps cannot cover

N = 16 needs ~4.0 GHz in band 7 at slow's vmid, N = 12 needs ~3.0 GHz in band 0 at fast's
vmid. The same bank is 1.44x faster at fast than at slow in band 0 (7 x 1 fF above: 3.490
against 2.427 GHz; fast's vmid is 57 mV higher and its R and C are 0.8x each), 1.27x in band 7.
With slow's band 7 at 3.9 GHz, fast's band 0 at 3.1 GHz would need a span of about 1.59 at fast,
which is about 1.79 at slow (its relative bank is larger): seven steps of 8.7 % there. With
every step at slow held near 7.6 %, band 0 at fast's vmid sits near 3.4 GHz, so N = 12 at fast
locks below vmid (the ring bench's figures give the offset). Closing that gap needs a bank
that spreads less across corners than the ideal cfac capacitors (device capacitance, which
does not follow cfac), or more bands: not done.
