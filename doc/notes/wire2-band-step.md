# Band steps with the wire load doubled

What failed: with every local net's wire load doubled (cwire 0.30 fF, `make wire2`, the ring
bench at each corner, 2026-12-21, on 9048ba7's benches and netlists), the largest step between adjacent bands at the
corner's vmid rose above the row band_step (at most 8 %) at slow:

| corner | steps band 0->1 ... 6->7 at vmid, %, normal wire (whole run on 9048ba7) / doubled |
|---|---|
| tt | 7.18/7.46 6.97/7.30 7.02/7.45 7.11/7.62 6.85/7.47 6.94/7.68 7.06/7.95 |
| slow | 7.76/8.00 7.58/7.89 7.60/7.99 7.74/8.22 7.49/8.06 7.53/8.21 7.68/8.47 |
| fast | 6.56/6.87 6.27/6.65 6.32/6.78 6.41/6.93 6.04/6.67 6.10/6.85 6.21/7.11 |

Cause: every step grows, the top ones most. The segments are a geometric series (segment j is
(r - 1) r^(7 - j) of the top band's load, r = 1.076 fitted at slow with 0.15 fF of wire), so
the top segment is the smallest; the wire load on each segment's own nets adds a fixed amount
to every segment, which weighs most on the smallest, and the steps that were fitted to 7.5 to
7.8 % at slow reach 8.5 %. The normal run's margin was already thin (7.76 % against 8 %).

Fix, not done yet: fit the series with each segment's wire load counted in it (the segment's
own capacitance less its nets' wire, so that segment plus wire follows r), and a smaller r
for a 10 % margin (steps near 7.2 % at slow); then the range rows (range_high at slow: 4.25 GHz
with the wire doubled, against at least 4) and the overlap must be taken again. The row stays
as it is; the doubled-wire table in the datasheet shows the miss.
