# Pump and match benches: CPU cut to the runs the rows read

What was seen: the pump bench took 674 s of CPU at tt on 2a87193 (715 / 647 / 801 s at tt /
slow / fast in the whole run on a1256b6), over its 900 s budget for three corners; the match
bench 967 to 1230 s at tt (budget 500). Per deck at tt (2a87193, wall seconds on one core):
ring decks for Kvco 300 (14 decks, 16 to 26 s each), wake_trim 137, flags 111, lock0 56,
lock 47, the two whole-window ramps 40, standby 7. The pump's rows (spur, pfd_flags) read
only flags, lock0, lock, Kvco and Icp at 0.40 V.

Cause: the datasheet's decks (whole ramps, standby, wake) ran in CI; Kvco ran every band at
0.40 V and sized each ring deck from a low guess (10.6 ns for 20 cycles of a 4 GHz ring);
lock runs of 16 cycles read the last 8; the flag deck ran at 10 ps.

Fix (pump): the whole ramps, standby and wake run only with MULVANE_PUMP_ALL=1 (make
pump-all); Icp at 0.40 V from two short held ramps through its bin (41.000 / 41.068 uA against
the whole ramps' 40.991 / 41.067 at tt); the servo's trim found once; Kvco's band by bisection
(3 decks at 0.40 V instead of 8), 10 counted cycles a deck sized from the bands already run
(Kvco 12.026 against 12.038 GHz/V at tt); lock0 12 cycles, lock 9, both read over the last 4,
still at 5 ps; flags at 20 ps (same 0 of 64, tw 149.36 against 149.35 ps at tt). Match: the
same lock length at 20 ps and flags at 20 ps.

Lock step kept at 5 ps: the ripple in lock is what a net charge of a few 0.001 fC leaves, and
the fb source's delay is written to 0.01 ps. At tt, lock at offsets 1.23 / 1.25 / 1.27 / 1.29 /
1.31 ps gave 0.531 / 0.521 / 0.759 / 0.634 / 0.937 uV at 5 ps and 0.531 / 0.675 / 0.759 /
0.934 / 1.040 uV at 20 ps (scratch decks on 2a87193's netlist). lock0 at 20 ps moved the
offset from 1.27 to 1.29 ps and the spur from -94.77 to -92.97 dBc (pump bench at tt,
uncommitted first cut). At slow, lock0 of 9 cycles left its charge 0.5 % short (offset 1.61
against 1.62 ps, spur -102.53 dBc against -103.2); 12 cycles hold it to 0.16 %.

Runs (signoff sim, one core):

| bench, corner | commit | cpu_s | rows |
|---|---|---|---|
| pump tt (before) | 2a87193 | 674 | spur -94.771, flags 0 |
| pump tt | 2f98001 | 216.3 | spur -94.771, flags 0 |
| pump slow | 2f98001 | 195.0 | spur -103.201, flags 0 |
| pump fast | 2f98001 | 239.8 | spur -86.956, flags 0 |
| match tt | 2c9d223 | 451.6 | spo -8.758 ps, spur -77.28 dBc, flags 0, spread 18.41 % |

Pump at the three corners: 651 s of CPU (2,163 s in the whole run on a1256b6). Per deck on
2f98001 (wall seconds, tt / slow / fast): trim 1 / 1 / 2, lock ramps 11 / 12 / 9, flags
68 / 57 / 73, lock0 30 / 29 / 34, lock 24 / 24 / 26, Kvco (9 ring decks) 82 / 70 / 97.

make pump-all's mode (MULVANE_PUMP_ALL=1, tt, 239d1ff, 388.9 s): icp_r 79.079 mV, mismatch
4.4136 %, vctrl_top 0.64381 V, leak 0.58753 nA, droop 0.057622 mV, wake settle 20.1 / 12.7 ns,
as on 2a87193.

Step proofs (MULVANE_STEPS=1, tt): pump on 239d1ff, flags 20 / 10 ps: 0 of 64 both, tw
149.362 / 149.348 ps, wake_dv -0.12224 / -0.12216 mV (163.4 s of CPU); match on 2c9d223, seed 1, lock 20 / 5 ps and flags 20 / 10
ps: spo -8.758 / -8.759 ps, loop Icp 44.88 / 44.85 uA, spur -77.28 / -77.42 dBc, flags 0 of
64 both (256.1 s of CPU).
