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

Fix (analog/ring.sp, 2026-12-21): the bank refitted with each segment's own wire and its
switch's junctions counted in the segment, at slow with the wire doubled, where the steps are
largest, and with a smaller ratio: r 1.076 -> 1.067 (doc/notes/ring-band-steps.md, part 4).
Cf 1.57 -> 0.944 fF, so that band 7 runs faster at slow (N = 16 locks at or below vmid, on the
steeper part of band 7's curve); segments 1..7 1.129, 1.036, 0.952, 0.876, 0.806, 0.743, 0.685
-> 0.794, 0.724, 0.658, 0.596, 0.574, 0.519, 0.469 fF (x cfac); switches 5, 4, 4, 4, 3, 3, 3
-> 3, 3, 3, 3, 2, 2, 2 fins. The delay cell is as it was.

Ring bench before (whole run and `make wire2` on 9048ba7, as above) and after (the refit, each
`signoff sim signoff/mulvane.toml ring --corner C --out /work/runs/ring/C_w1`, and with
`--at cwire=0.3e-15` for the doubled wire, 2026-12-21); normal wire / doubled wire:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| step_max_pct (band_step, <= 8) | 7.18 / 7.95 | 5.85 / 6.41 | 7.76 / 8.47 | 6.37 / 6.89 | 6.57 / 7.11 | 5.24 / 5.76 |
| step_min_pct | 6.85 / 7.30 | 5.47 / 6.24 | 7.49 / 7.89 | 5.92 / 6.69 | 6.05 / 6.65 | 4.75 / 5.60 |
| f_high_ghz (range_high, >= 4) | 4.943 / - | 5.190 / 5.081 | 4.340 / 4.248 | 4.598 / 4.497 | 5.644 / - | 5.865 / 5.753 |
| f_low_ghz (range_low, <= 3) | 1.593 / - | 1.847 / 1.721 | 1.792 / 1.69 | 2.104 / 1.965 | 1.453 / - | 1.656 / 1.545 |
| overlap_min_pct (band_overlap, >= 5) | 75.8 / - | 77.2 / 76.7 | 31.9 / 31.7 | 33.2 / 32.8 | 133.2 / - | 135.2 / 134.0 |
| band 7 at vmid, GHz | 4.4187 / - | 4.6546 / 4.5459 | 3.9079 / 3.8171 | 4.1577 / 4.0553 | 5.2434 / - | 5.4609 / 5.3456 |
| Kvco of band 7 at vmid, GHz/V | 10.34 / - | 10.75 / 10.60 | 7.41 / - | 7.77 / 7.62 | 11.02 / - | 11.32 / 11.22 |
| band_n16, band_n12 (normal; doubled) | 6, 1 | 4, 1; 5, 1 | 7, 4 | 7, 2; 7, 3 | 3, 1 | 1, 1; 2, 1 |
| cpu_s of the ring bench | 1058.0 / - | 744.9 / 708.6 | 783.6 / - | 686.2 / 624.5 | - | 833.3 / 785.4 |

("-": not kept from the before runs; the datasheet kept the doubled-wire figure only at its
worst corner. Band 7 at slow with the doubled wire before: the scratch deck of
doc/notes/ring-band-steps.md, part 4, on the same netlist.) Steps after, band 0->1 ... 6->7 at vmid, %, normal / doubled:

| corner | steps |
|---|---|
| tt | 5.85/6.24 5.83/6.27 5.77/6.31 5.74/6.36 5.56/6.28 5.51/6.37 5.47/6.41 |
| slow | 6.36/6.76 6.37/6.75 6.32/6.84 6.23/6.89 6.08/6.69 5.99/6.74 5.92/6.76 |
| fast | 5.24/5.63 5.21/5.68 5.17/5.72 5.12/5.76 4.86/5.60 4.82/5.69 4.75/5.70 |

Every step is under 7.27 % (8 % less a tenth) at the three corners with either wire load;
range_high with the wire doubled is 4.50 GHz at slow (12 % margin); band 7 at slow's vmid is
4.158 GHz (4.055 with the wire doubled), so N = 16 at slow locks below vmid where band 7's
Kvco is 7.8 GHz/V (7.6 with the wire doubled) at vmid and higher below it.

What it costs: the span of the bands shrinks (band 7 / band 0 at slow's vmid 1.673 -> 1.522),
so band 0 sits higher: at fast's vmid 3.87 GHz (3.42 before), and N = 12 at fast (3.0 GHz)
locks in band 0 well below vmid (band 0 at fast: 1.656 GHz at 0.30 V, 3.875 at 0.4395 V).
The balance row moves little: `signoff sim signoff/mulvane.toml balance --corner slow --out
/work/runs/ring/balance_slow_refit` (2026-12-21) gives 3.10 % in band 7 (limit 2 %), against
3.08 % for the bank before (the same command on a8f75cb's netlist, /work/runs/ring/balance_slow;
the row stays on signoff/pending): the smaller Cf leaves the devices a larger share of band 7's
load. The start-up bench, `signoff sim signoff/mulvane.toml startup --corner C
--out /work/runs/ring/startup_C` (2026-12-21), meets startup_ring (0 failures) and
startup_preset (-0.002 mV at slow, +0.002 mV at fast); the ring starts in band 4 in 2.83 ns at
slow and 2.10 ns at fast (10 full-swing cycles), at 3.494 and 4.750 GHz. The loop and wake
benches were not run on the refit.

What it leaves open, the loop at slow with the wire doubled: `signoff sim signoff/mulvane.toml
model --corner slow --at cwire=0.3e-15 --out /work/runs/ring/model_slow_w2` (2026-12-21, on the
refit). At the search's own level (offset 0) and at -25 mV the search picks band 7, which now
locks below vmid (0.3736 V) with Kvco 7.66 GHz/V and a bandwidth of 8.52 to 8.57 MHz (5.24
before). At +25 mV of regulator offset the faster band 7 (4.216 GHz at that level) is further
from 4 GHz than band 6 (3.958 GHz), so the search picks band 6, which locks at 0.3899 V on the
flat top of its curve: Kvco 5.03 GHz/V, bandwidth 5.35 MHz (row bandwidth, at least 6 MHz:
still missed, now in that one lock point). Jitter 3.10 ps, cold start 2.72 us, relock 100 ns,
peaking 0.91 dB. A band bank cannot mend this alone: for band 7 to win at +25 mV, it would
have to run below 4.0 GHz at slow's vmid with the wire doubled, which is the lock above vmid
that the refit removed. Half a step either side of the search's level is where any band can
lock, and at slow the curves flatten above ~0.41 V; the loop's gain calibration (the fix that
doc/notes/wire2-loop-gain.md names) is what holds the bandwidth there.

With the normal wire the same bench on the refit (`signoff sim signoff/mulvane.toml model
--corner slow --out /work/runs/ring/model_slow_w1_refit`, 2026-12-21) picks band 7 at -25 and
0 mV (locks at 0.3861 and 0.3611 V, Kvco 8.68 GHz/V, 9.79 to 9.86 MHz) and band 6 at +25 mV
(0.3673 V, Kvco 6.37 GHz/V, 6.89 MHz): bandwidth 6.89 to 9.86 MHz, against 6.48 to 6.54 MHz for
the bank before (the same command on a8f75cb's netlist, /work/runs/ring/model_slow_w1). Jitter
3.15 ps (3.03 before), cold start 2.91 us, relock 96 ns, peaking 0.77 dB. The loop bench was
not run on the refit.
