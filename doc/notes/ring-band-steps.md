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

## 4. Refit with each segment's wire and junctions counted (r 1.076 -> 1.067)

The bank of part 3 missed with the wire load doubled (8.47 % at slow, the top steps most;
doc/notes/wire2-band-step.md) and left band 7 at 3.91 GHz at slow's vmid, so N = 16 locked
above vmid on the flat top of band 7's curve. Scratch decks of benches/vco.py at slow, vmid
0.3818 V (the ring bench's own decks, run with a trial ring netlist, 2026-12-21):

| deck, slow, vmid | cwire 0.15 fF | cwire 0.30 fF |
|---|---|---|
| part 3's bank, bands 7 ... 0, period (ps) | 255.89 275.55 296.30 318.49 343.14 369.21 397.18 428.02 | 261.98 284.16 307.49 332.27 359.58 388.33 418.96 452.49 |
| band 7, Cf 1.57 / 1.00 / 0.60 fF (ps) | 255.89 / 243.31 / 234.56 | 261.98 / 249.38 / 240.53 |

What the table says:
- The period is linear in each output's load at slow: 18.3 ps per fF of Cf x cfac over
  0.6 to 1.57 fF, and the seven steps of part 3's bank (172.1 ps over 7.48 fF of segment
  capacitors x cfac) give the same 18.3 ps/fF once each segment is counted with ~0.25 fF more
  than its capacitor. Part 3's quadratic fit had put that extra into the curve's shape.
- The extra of a segment is its own node's wire (0.15 fF) and its switch's junctions:
  0.24 to 0.25 fF behind a 3-fin switch, 0.28 to 0.30 behind 4 fins, 0.33 behind 5 (~0.04 fF
  a fin). Doubling the wire adds 2.5 to 2.7 ps to every step, the same for every segment,
  and 6.1 ps to band 7: on the smallest (top) segment that is +13 % of its step, on the
  largest +9 %, hence the top steps' growth.

Fit: the steps are largest at slow with the wire doubled, so the series is set there. With
the period T = T7 + 18.3 ps/fF x (the segments in), equal ratios r need segment j's whole
load (capacitor x cfac + its wire + 0.12 fF + 0.042 fF a fin at the normal wire, + 0.142 fF
more with the wire doubled) to be (r - 1) r^(7 - j) x T7 / 18.3 ps/fF. r = 1.067 (steps
near 6.7 %, under the 7.27 % aim with room for the fin rounding), band 7 at 4.03 GHz with the
wire doubled (Cf from the Cf line: 0.944 fF), switches at ~4 fins per fF rounded (3 fins for
segments 1 to 4, 2 fins for 5 to 7). Result: Cf 0.944 fF, segments 0.794, 0.724, 0.658, 0.596,
0.574, 0.519, 0.469 fF. First trial, scratch decks at slow, vmid, bands 0 ... 7:

| cwire | f (GHz) | steps (%) |
|---|---|---|
| 0.15 fF | 2.7325 2.9062 3.0912 3.2867 3.4914 3.7035 3.9255 4.1577 | 6.36 6.37 6.32 6.23 6.08 5.99 5.92 |
| 0.30 fF | 2.5631 2.7363 2.9210 3.1207 3.3356 3.5587 3.7986 4.0553 | 6.76 6.75 6.84 6.89 6.69 6.74 6.76 |

It met the aim at the first trial, so no fitting attempt failed this time; the failures that
led here are part 3's (a fit that folded the wire and junctions into the curve, at the normal
wire only) and the doubled-wire miss. With the wire doubled the steps are even to +-0.1 %;
with the normal wire they fall from 6.4 % at the bottom to 5.9 % at the top, since there the
segments carry less than the series that was fitted. The ring bench at the three corners,
normal and doubled wire, is in doc/notes/wire2-band-step.md.

Reach after the refit (ring bench, 2026-12-21): the span band 7 / band 0 at slow's vmid falls
from 1.673 to 1.522, and band 0 at fast's vmid rises from 3.42 to 3.87 GHz, so N = 12 at fast
locks in band 0 further below vmid than the "Reach" section above says (band 0 at fast: 1.656
GHz at 0.30 V). Band 0 at 0.30 V (range_low) stays under 2.7 GHz at every corner with either
wire load (largest: 2.104 GHz at slow with the normal wire).
