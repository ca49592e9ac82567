# ring: the balanced delay cell, and why the first cut missed the balance row

Row: at vctrl = 0.40 V, in every band, the frequency moves at most 2 % when Vtn rises 30 mV
with |Vtp| falling 30 mV, and in reverse (balance.shift_max_pct, every corner).

## Equations

Per output, one main inverter on vring charges the node (PMOS, rise) and discharges it (NMOS,
fall); the period of the four-stage ring is the sum of four rises and four falls:

    T = 4 (tr + tf),   tr = C dV / Ip,   tf = C dV / In

In the strong-inversion picture of the reference (SOS, 2.5 V), tr ~ 1/(Vsg - |Vtp|) and
tf ~ 1/(Vgs - Vtn)^2. On vring = 0.40 V the LVT devices sit 0.11 to 0.14 V above threshold
(vth 0.29 V N, 0.26 V P at 0.4 V, tt; doc/notes/ring-delvtrand-sign.md) and a 30 mV shift moves
the current by a near-constant factor:

    In -> In e^(-a dn),  Ip -> Ip e^(+a dp)   (dn = dVtn/30 mV, dp = -d|Vtp|/30 mV)

With the shift of the row (dn = dp = +-1) and the delay shares wf = tf/(tr + tf), wr = 1 - wf:

    T'/T = wf e^(+-a) + wr e^(-+a) = 1 +- a (wf - wr) + a^2/2 + ...

First order: the P/N fin ratio sets wf = wr, and the first-order terms cancel (the faster edge
pays for the slower one). Second order: the a^2/2 term is the same sign in both directions; it
is the floor of any inverter ring, f'/f ~ 1 - a^2/2, and it is set by a alone.

## First cut (failed)

Plain cell: N 2 fins, P 3 fins, L = 42 nm, cross-coupled pair 1 + 1, output straight onto the
node. Scratch runs (plain supply on vring at 0.40 V, band 7, tt, every ring device shifted):

| case                     | df/f     |
|--------------------------|----------|
| Vtn +30 mV alone         | -13.7 %  |
| Vtn -30 mV alone         | +11.2 %  |
| \|Vtp\| -30 mV alone     | +12.5 %  |
| \|Vtp\| +30 mV alone     | -14.8 %  |
| Vtn +30, \|Vtp\| -30     | -4.25 %  |
| Vtn -30, \|Vtp\| +30     | -6.60 %  |

a ~ 0.28 per 30 mV (from the single-type rows with wf ~ 0.5), so a^2/2 ~ 4 %: no P/N ratio can
meet 2 % (P 2 fins instead of 3 moved the pair to -0.8 / -10.0 %, the same mean). Stronger
cross-coupled pairs (3 + 3) gave -3.1 / -5.8 % and cost 35 % of the speed. A 2 kOhm source
degeneration barely helped (-3.9 / -5.9 %): the threshold still subtracts from the same 0.1 V
of headroom.

## Fix

Give each stage a threshold-free delay: the main inverter drives its output through an ideal
resistor Ro, and is made wide enough that Ro, not the device, carries most of the edge:

    t = (Ro + Rdev) C,   a_eff = a Rdev / (Ro + Rdev)

and the second-order floor falls with a_eff^2. Scratch sweeps (same set-up, band 3):

| cell (N/P fins, L, Ro)       | corner | Vtn+ \|Vtp\|- | Vtn- \|Vtp\|+ | f (GHz) |
|------------------------------|--------|---------------|---------------|---------|
| 16/24, 42 nm, 4 k            | slow   | -3.34 %       | +0.63 %       | 2.79    |
| 16/24, 42 nm, 4 k            | fast   | -2.08 %       | -4.75 %       | 3.53    |
| 24/36, 42 nm, 8 k            | fast   | -1.94 %       | -1.04 %       | 2.11    |
| 16/24, 21 nm, 6 k            | fast   | -1.73 %       | -1.80 %       | 3.68    |
| 18/24, 21 nm, 6 k            | fast   | -1.34 %       | -2.15 %       | 3.65    |
| 18/24, 21 nm, 6 k            | tt     | -1.86 %       | -0.63 %       | 3.27    |
| 18/24, 21 nm, 6 k            | slow   | -2.23 %       | +0.51 %       | 3.04    |

At 2x minimum length the Ro share that meets the row costs the speed that the top band needs at
slow (2.11 GHz at 0.40 V in band 3 at fast), so the main devices are at 21 nm. The P/N ratio
that zeroes the first-order term is not the same at every corner: the first-order residue
moves from -1.4 % (slow) to +0.4 % (fast) at 18/24, and that spread, not the second-order
floor, is what is left.

Kvco: the same Ro share flattens f(vring) at the top of the window (tt, band 0: 10.6, 7.9,
5.5 GHz/V at 0.35, 0.40, 0.45 V), below the 10 GHz/V budget there; see the ring bench's table.

## Balance bench (regulator + ring, every band, vctrl 0.40 V)

`cd /work/main && signoff sim signoff/mulvane.toml balance --corner CORNER`, delvtrand on every
transistor of xreg and xring (bias and buffers nominal, see benches/balance.py):

| band | f tt (GHz) | tt np / pn (%) | slow np / pn (%) | fast np / pn (%) |
|---|---|---|---|---|
| 0 | 2.546 | -1.72 / -0.40 | -2.15 / +0.54 | -1.25 / -2.26 |
| 1 | 2.760 | -1.79 / -0.39 | -2.24 / +0.59 | -1.32 / -2.24 |
| 2 | 2.917 | -1.86 / -0.36 | -2.27 / +0.61 | -1.38 / -2.23 |
| 3 | 3.195 | -1.99 / -0.32 | -2.43 / +0.70 | -1.48 / -2.25 |
| 4 | 3.292 | -2.02 / -0.29 | -2.38 / +0.67 | -1.54 / -2.21 |
| 5 | 3.658 | -2.18 / -0.25 | -2.63 / +0.82 | -1.68 / -2.25 |
| 6 | 3.944 | -2.30 / -0.21 | -2.78 / +0.89 | -1.81 / -2.27 |
| 7 | 4.487 | -2.59 / -0.12 | -3.33 / +1.27 | -1.98 / -2.43 |
| shift_max_pct | | 2.59 | 3.33 | 2.43 |

np: Vtn +30 mV with |Vtp| -30 mV; pn: the reverse. The row (2 %) is missed at every corner,
worst in band 7 (no capacitors: the devices' own capacitance is the largest share of the load)
and at slow. The residue is mostly first order and changes sign across corners (band 7: np-pn
= -2.5 % tt, -4.6 % slow, +0.5 % fast), so a P/N ratio alone cannot remove it: a ratio that
zeroes slow (more N fins) pushes fast past 2 %.

Next steps not yet run: a larger Ro share at equal speed, by trimming the output loads that do
not carry the edge (the 8-fin forcing devices and their dummies on every output, the
cross-coupled pair); at slow the top band has 8 % of speed to give (f_high 4.66 GHz against the
4.3 GHz aim). That costs Kvco (doc/notes/ring-kvco-low.md), which is already under budget.

## Attempt 2: a strong short cross-coupled pair (met the row, broke the tuning)

What was measured first (scratch decks: ring and both buffers on a plain 0.40 V supply on
vring, band 7, every ring transistor shifted; frequency from p0; build/ringwork/scratch/):

| cell (N/P, Ro, pair fins/L, dummies) | corner | Vtn+ alone | \|Vtp\|- alone | np | pn | f (GHz) |
|--------------------------------------|--------|-----------|---------------|--------|--------|------|
| 18/24, 6 k, 3/42 nm, all outputs      | tt     | -7.77 %   | +4.98 %       | -2.69 % | -0.49 % | 4.64 |
| 18/24, 6 k, 3/42 nm, all outputs      | slow   | -5.63 %   | +1.80 %       | -3.44 % | +1.18 % | 4.51 |
| 18/24, 6 k, 3/42 nm, all outputs      | fast   | -8.90 %   | +6.98 %       | -1.97 % | -2.53 % | 4.90 |
| 18/24, 8 k, 3/42 nm, stage 0 only     | slow   |           |               | -3.35 % | +1.32 % | 3.88 |
| 18/24, 8 k, 3/42 nm, stage 0 only     | fast   |           |               | -2.00 % | -1.76 % | 4.21 |
| 22/24, 5 k, 8/42 nm, stage 0 only     | slow   |           |               | -2.06 % | +0.60 % | 3.94 |
| 22/24, 5 k, 8/42 nm, stage 0 only     | fast   |           |               | -1.11 % | -1.93 % | 4.57 |
| 22/24, 5 k, 6/21 nm, stage 0 only     | slow   |           |               | -1.67 % | +0.38 % | 4.47 |
| 22/24, 5 k, 6/21 nm, stage 0 only     | fast   |           |               | -0.93 % | -1.88 % | 5.26 |
| 22/24, 5 k, 8/21 nm, stage 0 only     | slow   |           |               | -1.12 % | +0.20 % | 4.00 |
| 22/24, 5 k, 8/21 nm, stage 0 only     | fast   |           |               | -0.95 % | -1.45 % | 4.89 |

A larger Ro (6 k to 8 k) hardly moved the residue, so it is not the devices' share of the delay.
Cause, read from these runs: np moves every inverter's switching point Vm up by 30 mV whatever
the P/N ratio (Vtn up and |Vtp| down both raise it). Ro makes the edges RC-shaped; an RC edge
reaches Vm at a time that depends on Vm, and the rise and the fall cancel only at Vm = vring/2
(to first order). Vm/vring moves with the N/P current ratio, which is 1.38 at slow and 1.64 at
fast (one fin each, 0.4 V gate, 0.2 V drain, L 21 nm; DC op in build/ringwork/scratch/dc/), so
the residue changes sign between slow and fast. The DC sensitivities per 30 mV (ln I) are N
-0.24 / P +0.17 at slow and N -0.33 / P +0.31 at fast, which widens the spread further.
A short, strong cross-coupled pair makes each stage switch where pk and nk cross, which no
threshold sets: the residue and its spread over corners both fell.

Change: cross-coupled pair 3 + 3 fins at 42 nm -> 7 + 7 fins at 21 nm; main N 18 -> 22 fins
(centres the first-order residue between slow and fast); Ro 6 k -> 5 k (pays for the pair's
speed); the forcing devices' off dummies kept on p0/n0 only (they cost ~5 % of speed on the
other outputs).

Balance bench on the copy (`cd /work/main && signoff sim build/ringwork/ring.toml balance
--corner C --out build/ringwork/out_bal2_C`), np / pn in %:

| band | f tt (GHz) | tt | slow | fast |
|---|---|---|---|---|
| 0 | 2.619 | -0.52 / -0.45 | -0.03 / -0.38 | -0.37 / -1.28 |
| 1 | 2.823 | -0.60 / -0.43 | -0.14 / -0.32 | -0.42 / -1.30 |
| 2 | 2.975 | -0.66 / -0.43 | -0.18 / -0.31 | -0.49 / -1.29 |
| 3 | 3.240 | -0.76 / -0.39 | -0.37 / -0.21 | -0.58 / -1.36 |
| 4 | 3.335 | -0.81 / -0.39 | -0.34 / -0.24 | -0.61 / -1.35 |
| 5 | 3.672 | -0.96 / -0.36 | -0.60 / -0.09 | -0.73 / -1.43 |
| 6 | 3.935 | -1.07 / -0.34 | -0.76 / -0.01 | -0.82 / -1.53 |
| 7 | 4.409 | -1.28 / -0.26 | -1.29 / +0.31 | -0.98 / -1.63 |
| shift_max_pct | | 1.28 | 1.29 | 1.63 |

The row is met at every corner. But the ring bench at slow (`signoff sim build/ringwork/ring.toml
ring --corner slow --out build/ringwork/out_ring2_slow`) failed: f_high_ghz 3.833 (row >= 4.0),
overlap_min_pct 4.998 (row >= 5), and f falls with vctrl above 0.45 V in every band
(band 7: 3.302, 3.814, 4.041, 4.031, 3.833 GHz at 0.30 ... 0.50 V; kvco_min_ghz_v -2.08,
kvco_max_ghz_v 7.39). Scratch decks showed the same flattening at tt and fast (band 7, 0.40 ->
0.50 V: 4.61 -> 4.54 GHz tt, 5.07 -> 5.15 GHz fast). Cause: the pair's current grows
faster than vring while the main inverter's is capped near vring/Ro; above ~0.45 V each edge
first has to beat the pair through Ro. A negative Kvco would reverse the loop: not usable.

## Attempt 3: the pair cut to 5 + 5 fins (tuning kept, row missed at fast)

Change from attempt 2: cross-coupled pair 7 + 7 -> 5 + 5 fins at 21 nm (doc/notes/ring-pair-droop.md);
main N 22 / P 24 fins, Ro 5 k, forcing dummies on p0/n0 only, as in attempt 2. Scratch decks
(plain 0.40 V supply, band 7) before the benches: slow np -1.93 / pn +0.43 %, fast -0.99 /
-2.30 %; f rising with vring at slow up to 0.50 V (3.67, 4.72, 4.84 GHz at 0.30, 0.40, 0.50 V).

Balance bench on the copy (`cd /work/main && signoff sim build/ringwork/ring.toml balance
--corner C --out build/ringwork/out_bal3_C`), np / pn in %:

| band | f tt (GHz) | tt | slow | fast |
|---|---|---|---|---|
| 0 | 2.775 | -0.76 / -0.70 | -0.60 / -0.16 | -0.41 / -1.84 |
| 1 | 2.999 | -0.84 / -0.68 | -0.69 / -0.12 | -0.48 / -1.86 |
| 2 | 3.167 | -0.89 / -0.67 | -0.73 / -0.11 | -0.54 / -1.86 |
| 3 | 3.462 | -1.00 / -0.66 | -0.89 / -0.02 | -0.65 / -1.93 |
| 4 | 3.566 | -1.02 / -0.65 | -0.83 / -0.06 | -0.69 / -1.96 |
| 5 | 3.945 | -1.15 / -0.60 | -1.11 / +0.08 | -0.77 / -2.11 |
| 6 | 4.244 | -1.26 / -0.60 | -1.25 / +0.14 | -0.87 / -2.09 |
| 7 | 4.795 | -1.50 / -0.55 | -1.83 / +0.49 | -0.99 / -2.13 |
| shift_max_pct | | 1.49 | 1.83 | 2.13 |

Met at tt and slow, missed at fast (bands 5 to 7, pn: Vtn -30 mV with |Vtp| +30 mV), against
2.59 / 3.33 / 2.43 % for attempt 1. Ring bench at slow (`signoff sim build/ringwork/ring.toml ring
--corner slow --out build/ringwork/out_ring3_slow`): f_low_ghz 1.893, f_high_ghz 4.600,
overlap_min_pct 17.5, kvco_min_ghz_v 1.01, kvco_max_ghz_v 9.68, band 7 4.633 GHz at 0.45 V
and 4.600 GHz at 0.50 V (f falls 0.7 % at the top of the window).
Ring bench at tt (`... ring --corner tt --out build/ringwork/out_ring3_tt`): f_low_ghz 1.654,
f_high_ghz 5.172, overlap_min_pct 58.9, kvco_min_ghz_v 3.43, kvco_max_ghz_v 18.63
(band 0 / band 7 at 0.35, 0.40, 0.45 V: 11.2, 7.2, 3.4 / 18.6, 10.6, 3.8 GHz/V). Over bands at
one level the Kvco spread is 1.4 to 1.7 : 1 (tt 7.2 to 10.6 GHz/V at 0.40 V; slow 3.6 to 5.0);
over the window it is wider than attempt 1's (slow 1.0 to 9.7 GHz/V against 3.0 to 10.4).
Ring bench at fast (`... ring --corner fast --out build/ringwork/out_ring3_fast`): f_low_ghz
1.416, f_high_ghz 5.843, overlap_min_pct 125.1, kvco_min_ghz_v 5.65, kvco_max_ghz_v 28.51
(Kvco at 0.40 V over bands 11.3 to 16.7 GHz/V). Wake (`... wake --corner tt --out
build/ringwork/out_wake3_tt`): latched_cases 0 of 12, time_ns 3.79. Wake at slow/fast: not run.

Where it stands: no recorded attempt meets every target. Attempt 2 meets the row (1.28 / 1.29 /
1.63 %) and breaks the tuning at the top of the window; attempt 3 keeps range, overlap and wake
and misses the row at fast (2.13 %), with band 7 at slow falling 0.7 % from 0.45 to 0.50 V.
The residue left at fast is the concave (second-order) term, not the first-order one: np and
pn are both negative there (band 7: -0.99 / -2.13 %). Both attempts are copies under
build/ringwork/ (attempt2/ring.sp, analog/ring.sp); analog/ring.sp is still attempt 1.

## Attempt 4: keep the pair's switching, restore the tuning (row met with an ideal bias; not adopted)

Scratch decks for every line below: the ring and its four buffers (20 / 2 fF loads) on a plain
vring source at 0.40 V, band 7, every ring transistor shifted by `alter @n.xring.NAME[delvtrand]`
(nmos -0.03 / pmos +0.03 for np), trap, 5 ps step, f from p0 over 20 cycles; x4 sizes, forcing
dummies on p0/n0 only; run by build/cellwork/screen.py on the working tree at ccf418c. Start
point (4a): attempt 2 at x4, main N 88 / P 96 fins at 21 nm, Ro 1.25 k, pair 28 + 28 at 21 nm.
f at slow, band 7, in GHz at 0.40 / 0.45 / 0.50 V: the tuning at its weakest place.

| id | change from 4a | slow np / pn | fast np / pn | fast odd / even | slow f 0.40 / 0.45 / 0.50 |
|---|---|---|---|---|---|
| 4a | none | -1.23 / +0.25 | -0.91 / -1.55 | +0.32 / -1.23 | 4.055 / 4.041 / 3.837 |
| 4b | pair through its own series R, 1.25 k | -2.27 / +0.25 | -1.01 / -3.75 | +1.37 / -2.38 | 4.302 / 4.529 / 4.636 |
| 4b | the same, 2.5 k | -2.68 / +0.24 | -0.99 / -4.31 | +1.66 / -2.65 | 4.399 / 4.702 / 4.893 |
| 4b | pair 48, series R 0.6 k | -0.88 / -0.16 | -0.86 / -2.86 | +1.00 / -1.86 | 3.435 / 3.438 / 3.321 |
| 4c | Ro 0.75 k | -2.11 / +0.04 | -1.00 / -4.59 | +1.80 / -2.80 | 5.761 / 6.125 / 6.269 |
| 4c | Ro 0.75 k, pair 48 | -1.44 / -0.27 | -0.78 / -3.70 | +1.46 / -2.24 | 4.690 / 4.748 / 4.538 |
| 4d | pair 40 | -0.30 / -0.17 | -0.85 / -0.97 | +0.06 / -0.91 | 3.414 / 3.163 / 2.641 |
| 4e | pair 40, its rails through 200 Ohm (200 fF on each) | -1.12 / +0.10 | -0.74 / -1.91 | +0.59 / -1.33 | 3.792 / 3.830 / 3.707 |
| 4e | pair 56, rails through 800 Ohm | -1.25 / -0.00 | -0.54 / -2.69 | +1.08 / -1.61 | 3.623 / 3.760 / 3.764 |
| 4f | pair 28 drives d_pk (before Ro) | -2.39 / -0.19 | -0.71 / -5.27 | +2.28 / -2.99 | 3.924 / 4.195 / 4.388 |
| 4f | the same, pair 64 | -2.32 / +1.42 | -1.43 / -1.22 | -0.11 / -1.33 | 2.523 / 2.639 / 2.711 |
| 4g | pair 20 on pk + 44 on d_pk | -2.31 / +0.26 | -1.49 / -1.62 | +0.07 / -1.56 | 2.708 / 2.748 / 2.696 |
| 4h | pair 24 | -1.51 / +0.34 | -0.91 / -1.81 | +0.45 / -1.36 | 4.282 / 4.341 / 4.223 |
| 4h | pair N 28 / P 16 | -2.33 / +1.02 | -1.92 / -1.10 | -0.41 / -1.51 | 4.353 / 4.446 / 4.375 |
| 4h | pair N 16 / P 28 | -1.01 / -0.28 | +0.12 / -2.93 | +1.52 / -1.41 | 4.426 / 4.525 / 4.453 |
| 4i | pair 40 + a 16-fin inverter straight onto pk (no Ro) | -1.85 / +0.17 | -0.91 / -4.20 | +1.64 / -2.56 | 5.155 / 5.604 / - |
| 4j | pair 40, each device over a series device at fixed drive 0.42 V (N gate 0.42 V, P gate vring - 0.42 V), 40 fins | -1.37 / +0.30 | -1.01 / -1.77 | +0.38 / -1.39 | 3.673 / 3.740 / 3.701 |
| 4k | as 4j, drive 0.36 V | -1.27 / +0.30 | -0.93 / -1.62 | +0.35 / -1.27 | 3.713 / 3.820 / 3.832 |
| 4k | as 4j, drive 0.40 V, 20-fin series devices, N side only | +0.44 / -1.28 | +1.37 / -3.92 | +2.65 / -1.28 | 3.668 / 3.678 / 3.573 |
| 4m | as 4j, drive 0.75 vring (R dividers), pair 48 | -0.41 / +0.07 | -0.37 / -0.68 | +0.16 / -0.53 | 3.480 / 3.499 / 3.364 |
| 4n | as 4k, N side only, 0.514 vdd (R divider), pair P 20 | -0.84 / -0.27 | -0.78 / -2.16 | +0.69 / -1.47 | 4.098 / 4.228 / 4.232 |

("-": no frequency from that run: the measures of p0's edges came back empty.) What the runs show: one quantity sets both rows, the
pair's strength against the main path at pk's crossing. A stronger pair shrinks the even part and
the spread of the odd part over corners together (4d: both near zero), and above ~0.45 V it
holds each edge until the main inverter, capped near vring/Ro, beats it: f falls. Anything
that caps the pair by a resistor (4b, 4e) or drives it before Ro (4f) restores the tuning and
loses the coupling at the same rate, so those points lie on the same trade as a weaker pair
(4h). The pair's own N/P ratio moves the odd part by the same amount at slow and fast (4h:
-0.8 % for 28/16 against 24/24), so it does not narrow the spread. A device in series with each
pair transistor at a fixed gate drive (4j, 4k) caps the pair only above that drive, and is the
one change that moved the trade: the pair keeps its strength at 0.40 V and stops growing above.
Its gate drive has to be fixed in volts on both sides (4m, drive proportional to vring, falls;
4k/4n, N side only, tilt the odd part).

Balance bench on 4k (`cd build/cellwork/wt && signoff sim signoff/mulvane.toml balance --corner C
[--at temp=-40] [--at temp=125 --at vdd=0.665] --out ../out_bal_k1_C`; worktree at ccf418c with
analog/ring.sp replaced by 4k, the 0.36 V and vring - 0.36 V gate levels from an ideal source
and an ideal controlled source inside the ring), np / pn in %:

| band | f tt (GHz) | tt | slow | fast | ss -40 C | ff 125 C 0.665 V |
|---|---|---|---|---|---|---|
| 0 | 2.973 | -0.75 / -0.53 | -0.30 / -0.20 | -0.53 / -1.66 | -0.53 / -1.60 | -0.20 / -0.20 |
| 1 | 3.122 | -0.83 / -0.51 | -0.39 / -0.15 | -0.60 / -1.69 | -0.67 / -1.60 | -0.28 / -0.17 |
| 2 | 3.275 | -0.90 / -0.47 | -0.50 / -0.09 | -0.64 / -1.69 | -0.80 / -1.59 | -0.37 / -0.11 |
| 3 | 3.433 | -0.99 / -0.45 | -0.60 / -0.03 | -0.70 / -1.72 | -0.95 / -1.57 | -0.46 / -0.05 |
| 4 | 3.596 | -1.06 / -0.41 | -0.70 / +0.02 | -0.78 / -1.73 | -1.08 / -1.56 | -0.57 / -0.00 |
| 5 | 3.758 | -1.14 / -0.38 | -0.87 / +0.12 | -0.82 / -1.75 | -1.24 / -1.56 | -0.64 / +0.07 |
| 6 | 3.924 | -1.22 / -0.35 | -1.06 / +0.23 | -0.89 / -1.77 | -1.42 / -1.55 | -0.75 / +0.12 |
| 7 | 4.092 | -1.30 / -0.31 | -1.24 / +0.34 | -0.97 / -1.78 | -1.61 / -1.55 | -0.86 / +0.22 |
| odd | | -0.50 to -0.11 | -0.79 to -0.05 | +0.41 to +0.57 | -0.03 to +0.53 | -0.54 to -0.00 |
| even | | -0.81 to -0.64 | -0.45 to -0.25 | -1.37 to -1.09 | -1.58 to -1.07 | -0.32 to -0.20 |
| shift_max_pct | | 1.30 | 1.24 | 1.78 | 1.61 | 0.86 |

Ring bench on the same copy (`... ring --corner C --out ../out_ring_k1_C`; the bench of ccf418c,
three levels a band): f_low 1.883 / 2.076 / 1.664 GHz, f_high 4.382 / **3.834** / 5.063 GHz,
overlap_min 58.4 / 22.2 / 116.1 %, step_max 4.94 / 5.46 / 4.33 % (tt / slow / fast); Kvco at
vmid 6.14 to 7.30 / 4.41 to 5.19 / 6.86 to 7.45 GHz/V; picks N = 16 / N = 12: 7 / 1, 7 / 3,
2 / 1; cpu_s 395 / 325 / 453 (balance: 386 / 339 / 453, 460 at ss -40 C, 428 at ff 125 C).
f rises from 0.30 V to vmid to 0.50 V in every band at every corner, but the top is nearly
flat: slow band 7 3.652 -> 3.834 GHz from vmid (0.382 V) to 0.50 V, and in the scratch deck
+0.3 % from 0.45 to 0.50 V; the parabola through the bench's three levels has a negative slope at
0.50 V (-0.03 to -2.54 GHz/V over bands and corners), so Kvco > 0 over the whole window is not
shown.

Why not adopted: the row is met at tt, slow, fast and both crossings (1.30 / 1.24 / 1.78 / 1.61 /
0.86 %), but fast misses the 1.6 % aim on the even part (-1.37 % at band 7), range_high is missed
at slow (3.834 GHz; no refit of Cf yet: at attempt 1's 18.3 ps per fF, not measured on 4k, it
needs ~0.6 fF less per output, more than the 0.23 fF on p0/n0/p2/n2), the top of the window is
flat, and the two gate levels are ideal sources. Next: the levels from circuits (0.36 V from a
divider of vdd for the N side; for the P side a level that tracks vring less 0.36 V), then the Cf
refit and the ring bench with a level at 0.45 V.

### Attempt 4, continued: the gate levels from circuits, and the speed (rows 4o to 4v)

Same scratch set-up as the table above (band 7, every ring transistor shifted, the bias devices
included), on the working tree at d814354 (analog/ring.sp as attempt 1, edited by the harness);
the harness is build/cellwork/cell.py copied with the bias circuits added:
`cd build/cellwork2 && NPOOL=3 python3 s2.py ID 'JSON'` (np / pn at 0.40 V at tt / slow / fast,
f at 0.40 / 0.45 / 0.50 V at each corner), and `python3 final.py ID 'JSON'` for the full tables.
Circuits tried (inside the ring, no new port, all off with en low):
- diode (4o): 2-fin PMOS switch (gate enb) from vdd, 26 k x rfac into a 2-fin diode NMOS (vbn,
  N series gates); an NMOS mirror (DM fins) pulls a diode PMOS (DP fins) hung from vring (vbp).
- div (4p to 4v): the same switch, then 140 k x rfac from vdd to vss, tapped at kn; 20 fF x cfac
  on vbn; the P series gates on vss (Vsg = vring) with fewer fins (cpn) in place of a level.
Kvco top: (f(0.50) - f(0.45)) / 0.05 V, band 7, slow / tt / fast. Row <= 2 %, aim 1.6 %; speed
aim slow band 7 at 0.50 V >= 4.2 GHz; Kvco top > 3 GHz/V at every corner.

| id | change from 4k (x4: main N 88 / P 96, Ro 1.25 k, pair 40 + 40 over 40-fin series devices) | tt np / pn | slow np / pn | fast np / pn | max | f tt 0.40 / 0.45 / 0.50 | f slow | f fast | Kvco top |
|---|---|---|---|---|---|---|---|---|---|
| 4k | ideal 0.36 V / vring - 0.36 V (rerun) | -1.25 / -0.29 | -1.27 / +0.30 | -0.93 / -1.62 | 1.62 | 4.073 / 4.317 / 4.369 | 3.713 / 3.820 / 3.832 | 4.531 / 4.936 / 5.033 | 0.2 / 1.0 / 1.9 |
| 4o | diode, DM 2, DP 3 | -2.22 / -0.30 | -2.48 / +0.69 | -1.79 / -1.93 | 2.48 | 4.079 / 4.348 / 4.425 | 3.743 / 3.887 / 3.942 | 4.531 / 4.942 / 5.029 | 1.1 / 1.5 / 1.7 |
| 4o | diode, DM 3, DP 3 | -1.92 / -0.44 | -2.13 / +0.50 | -1.49 / -2.07 | 2.13 | 4.077 / 4.328 / 4.375 | 3.738 / 3.867 / 3.902 | 4.531 / 4.923 / 4.976 | 0.7 / 0.9 / 1.1 |
| 4o | diode, DM 2, DP 2 | -1.93 / -0.42 | -2.17 / +0.52 | -1.48 / -2.07 | 2.17 | 4.077 / 4.329 / 4.379 | 3.739 / 3.870 / 3.908 | 4.530 / 4.924 / 4.976 | 0.8 / 1.0 / 1.0 |
| 4p | div, kn 0.514, cpn 40 | -0.60 / -0.86 | -0.32 / -0.52 | -0.57 / -2.03 | 2.03 | 4.076 / 4.302 / 4.306 | 3.755 / 3.871 / 3.875 | 4.527 / 4.879 / 4.854 | 0.1 / 0.1 / -0.5 |
| 4p | div, kn 0.514, cpn 28 | -1.02 / -0.58 | -0.74 / -0.22 | -1.03 / -1.77 | 1.77 | 4.083 / 4.337 / 4.374 | 3.769 / 3.909 / 3.939 | 4.529 / 4.913 / 4.931 | 0.6 / 0.7 / 0.4 |
| 4p | div, kn 0.514, cpn 20 | -1.48 / -0.28 | -1.21 / +0.12 | -1.53 / -1.48 | 1.53 | 4.087 / 4.369 / 4.440 | 3.778 / 3.941 / 3.997 | 4.529 / 4.942 / 5.006 | 1.1 / 1.4 / 1.3 |
| 4p | div, kn 0.514, P gates at 0.05 vdd (divider tap), cpn 40 | -0.78 / -0.65 | -0.45 / -0.39 | -0.85 / -1.73 | 1.73 | 4.080 / 4.316 / 4.328 | 3.761 / 3.883 / 3.892 | 4.529 / 4.896 / 4.882 | 0.2 / 0.2 / -0.3 |
| 4q | 4p cpn 20, Cf 0 on all eight outputs | -1.50 / -0.31 | -1.24 / +0.12 | -1.54 / -1.52 | 1.54 | 4.236 / 4.524 / 4.595 | 3.949 / 4.115 / 4.171 | 4.656 / 5.073 / 5.134 | 1.1 / 1.4 / 1.2 |
| 4r | 4q, Ro 1.0 k | -1.73 / -0.89 | -1.72 / +0.02 | -1.53 / -2.76 | 2.76 | 4.906 / 5.377 / 5.610 | 4.603 / 4.903 / 5.069 | 5.380 / 6.019 / 6.264 | 3.3 / 4.7 / 4.9 |
| 4r | 4q, Ro 1.0 k, pair 48, cpn 24 | -1.59 / -0.75 | -1.38 / -0.06 | -1.56 / -2.49 | 2.49 | 4.586 / 4.967 / 5.114 | 4.265 / 4.507 / 4.620 | 5.065 / 5.586 / 5.724 | 2.3 / 2.9 / 2.8 |
| 4s | 4q, kn 0.47 | -0.92 / -0.67 | -0.75 / -0.29 | -1.01 / -1.80 | 1.80 | 4.246 / 4.561 / 4.675 | 3.981 / 4.167 / 4.244 | 4.649 / 5.095 / 5.208 | 1.5 / 2.3 / 2.3 |
| 4t | 4q at x5 (N 110 / P 120, Ro 1.0 k, pair 50, cpn 25, segments x1.25; switches, forcing devices not scaled) | -1.44 / -0.37 | -1.17 / +0.04 | -1.49 / -1.58 | 1.58 | 4.297 / 4.589 / 4.666 | 4.006 / 4.176 / 4.235 | 4.726 / 5.145 / 5.208 | 1.2 / 1.5 / 1.3 |
| 4t | 4t, kn 0.47 | -0.86 / -0.75 | -0.71 / -0.36 | -0.94 / -1.87 | 1.87 | 4.307 / 4.626 / 4.744 | 4.037 / 4.227 / 4.306 | 4.718 / 5.164 / 5.281 | 1.6 / 2.4 / 2.3 |
| 4t | 4t, kn 0.47, Ro 0.9 k, pair 60, cpn 30 | -0.75 / -0.91 | -0.52 / -0.54 | -0.88 / -2.13 | 2.13 | 4.308 / 4.625 / 4.737 | 4.017 / 4.212 / 4.291 | 4.746 / 5.187 / 5.286 | 1.6 / 2.2 / 2.0 |
| 4u | 4s, Ro 1.1 k | -1.10 / -0.97 | -1.09 / -0.31 | -1.06 / -2.49 | 2.49 | 4.622 / 5.036 / 5.237 | 4.350 / 4.609 / 4.744 | 5.057 / 5.617 / 5.830 | 2.7 / 4.0 / 4.3 |
| 4u | 4s, Ro 1.0 k, pair 48, cpn 24 | -1.01 / -1.11 | -0.92 / -0.46 | -1.02 / -2.76 | 2.76 | 4.590 / 4.997 / 5.186 | 4.295 / 4.555 / 4.688 | 5.051 / 5.598 / 5.791 | 2.7 / 3.8 / 3.9 |
| 4v | 4q, kn 0.43, cpn 16 | -0.60 / -0.93 | -0.65 / -0.51 | -0.63 / -1.95 | 1.95 | 4.257 / 4.619 / 4.795 | 4.019 / 4.239 / 4.348 | 4.634 / 5.132 / 5.332 | 2.2 / 3.5 / 4.0 |
Tags in build/cellwork2/screen.log, in row order: k1, o1 to o3, p1 to p4, q1, q2, q3, q4, q5, r3, r4,
r1, r2, r5.

The diode levels (4o) track the thresholds: with Vtn up, vbn rises with it and the series
devices no longer weaken the pair, so the odd part grows (slow np -2.1 to -2.5 %). Levels fixed
in volts keep 4k's balance: a vdd divider for the N side, and the P series gates simply on vss
(at 0.40 V, Vsg 0.40 against 0.36, taken back by fewer fins: cpn 20). Speed: Cf off every output
gives +3 to +5 % (4q); the top-of-window Kvco grows only with the devices' share of the edge (lower Ro,
4r / 4u, or a weaker pair above ~0.45 V, kn 0.47 / 0.43, 4s / 4v), and each of those moves fast's
pn (the even part) towards -2 %: no point ran meets Kvco top > 3 GHz/V at slow with the row met.
4v does not oscillate at tt 0.30 V (p0 gives fewer than 8 rises in 43 ns, bands 0 and 7;
4q and 4k run there, 1.88 / 1.86 GHz): not usable.

Best point, 4s (`cd build/cellwork2 && NPOOL=3 python3 final.py q4 '{"N":88,"P":96,"XL":"21n",
"capm":1,"dummies":"p0n0","capv":1,"bias":"div","Ro":"1.25k","XN":40,"cpn":20,"kn":0.47,"cf":0,
"cfq":0}'`): main N 88 / P 96 at 21 nm, Ro 1.25 k, pair 40 + 40 at 21 nm; N series 40 fins, gates on
vbn = 140 k x rfac divider of vdd at 0.47 behind a 2-fin PMOS switch (gate enb), 20 fF x cfac on
vbn; P series 20 fins, gates on vss; Cf 0 on all eight outputs (p0 = p2, p1 = p3 kept).
f in GHz (band 0 / band 7):

| vring (V) | tt | slow | fast |
|---|---|---|---|
| 0.300 | 1.877 / 2.675 | 2.101 / 3.083 | 1.638 / 2.239 |
| 0.350 | 2.577 / 3.641 | 2.513 / 3.636 | 2.728 / 3.722 |
| 0.400 | 3.053 / 4.246 | 2.784 / 3.981 | 3.443 / 4.649 |
| 0.450 | 3.325 / 4.561 | 2.943 / 4.167 | 3.847 / 5.095 |
| 0.475 | 3.397 / 4.638 | 2.994 / 4.216 | 3.949 / 5.187 |
| 0.500 | 3.441 / 4.675 | 3.036 / 4.244 | 3.994 / 5.208 |
| Kvco 0.35 to 0.45 (GHz/V) | 7.5 / 9.2 | 4.3 / 5.3 | 11.2 / 13.7 |
| Kvco 0.45 to 0.50 (GHz/V) | 2.3 / 2.3 | 1.8 / 1.5 | 2.9 / 2.3 |
| np / pn at 0.40 V, band 0 (%) | -0.58 / -0.70 | -0.02 / -0.58 | -0.69 / -1.51 |
| np / pn at 0.40 V, band 7 (%) | -0.92 / -0.67 | -0.75 / -0.29 | -1.01 / -1.80 |

Band 7 at 0.40 V, ss -40 C (vdd 0.665 V): f 3.448 GHz, pn **-2.27 %**, np no result (the
transient's operating point failed: not a pass); ff 125 C 0.665 V: f 5.064 GHz, np -0.57 / pn
-0.15 % (`python3 xc.py 'JSON'`); 4k with its ideal levels in the same deck at ss -40 C:
3.332 GHz, np -1.53 / pn -1.52 %, so the miss there comes with 4s's changes, not the harness.
4q (kn 0.514) at ss -40 C: 3.471 GHz, pn -1.80 %, np again no result (operating point failed): the
lower kn of 4s costs the cold corner 0.5 %, and the np operating point at ss -40 C fails with the divider
levels in both; that has to be made to converge before any figure there counts. Divider current (op, `python3 divdc.py 0.47`): 4.87 / 3.83 /
6.42 uA from vdd at tt / slow / fast, 0.011 uA or less with en low; vbn 0.321 / 0.302 / 0.338 V.
vdd sensitivity (tt, band 7, 0.40 V, vdd 0.735 / 0.665 V): 4.2376 / 4.2554 GHz, df/dvdd
-0.25 GHz/V (-6 %/V), against Kvco 9.2 GHz/V there (vbn moves 0.47 V/V with vdd).
Met: the row at tt, slow, fast and ff 125 C (1.80 % worst, fast pn band 7); slow band 7 at 0.50 V
4.244 GHz (>= 4.2); f rising over 0.30 to 0.50 V in bands 0 and 7 at tt, slow, fast. Not met: the 1.6 % aim
(fast pn 1.80 %), the row at ss -40 C (-2.27 %), Kvco top > 3 GHz/V (1.5 to 2.9), the ss -40 C np
run. Not run: the balance and ring benches on a copy, wake with the divider's settling (about
35 k x rfac against vbn's capacitance), the x5 scale beyond the screen (4t).

## Attempt 5: the gate's mean on the stage's own switching point (row met; not adopted: a second oscillation mode)

Seen (attempts 1 to 4): whatever sets the edges, the residue follows each inverter's switching
point Vm, and a shift of the row's kind moves Vm by the full 30 mV (DC op of one 18 / 24-fin
inverter on 0.40 V: 204.3 -> 234.4 / 174.4 mV at tt, 195.1 -> 225.1 / 165.1 mV at ff -40 C).
With the gate on the previous rail-to-rail output and RC edges through Ro the stage delay is
-ln(x (1 - x)) RC in x = Vm / vring: the odd part from x away from 1/2, the even part
4 dx^2 / ln 4 ~ 1.6 % for dx = 30 / 400, from any shift. Change tried: each main inverter's gate
coupled to the previous output (Cc 40 fF in parallel with Ra 70 k, so that the stage stays an
inverter at DC) and held by Rb 30 k to a level vbias from a replica inverter (72 / 96 fins)
whose gate has the same network from vring/2: the gate's mean sits on the stage's own Vm, both
devices keep their overdrive, the waveform stays put.

Scratch decks (build/cellwork3: ring and four buffers on a plain vring source, band 7, every
ring transistor shifted, f after a 12 ns settle), np / pn in % at 0.40 V:

| id | change | tt | slow | fast | what it showed |
|---|---|---|---|---|---|
| a1, a3 | Cc 40 fF, Rb 100 k to a diode replica; pair kept / removed | no run / no run | -0.67 / -0.10 | no run | the pair latches a stage whose main inverter has no DC drive; without the pair, p = n relaxation at ~18 ns |
| c1, c2 | pair gates on the coupled nodes, Rb 30 k | +0.01 / -0.11 | -0.10 / +0.06 | no run | the principle; ff and 0.30 V fall into relaxation or stop |
| f1, f3 | + Ra 70 k / 30 k (DC path), replica 18 fins, no servo | -0.94 / -0.07 | -0.70 / +0.30 | -1.58 / -2.25 | runs everywhere; a plain replica tracks Vm by 1 - kdc only |
| g1 | + servo, replica 18 fins | no run | -0.24 / +0.12 | -1.50 / -2.02 | the replica moved 15 of 30 mV: the stages' Ra + Rb pull a weak replica |
| i1 | replica 72 / 96 fins | -0.17 / +0.19 | -0.03 / -0.01 | -0.62 / -0.41 | the form run in the design |

In the design (Ro 1.6 k for the band plan; Ro 1.5 k gave 18.06 MHz bandwidth at fast, 1.7 k no
N = 16 lock at rc_fast and 6.38 MHz at slow), whole run of .ci/run on 952e07c (2026-12-23):
balance 0.24 / 0.49 / 0.55 % at tt / slow / fast (worst band 7 at fast, np -0.55 / pn +0.02);
1.08 / 0.45 % at ss -40 C and ff 125 C 0.665 V on 8c65c25 (Ro 1.7 k); window_margin 28.9 / 41.7
/ -28.1 mV with the search's fourth trial; bandwidth N = 16 9.63-16.00 / 8.66-11.62 /
11.96-15.09 MHz; jitter at slow 3.60 ps (ring 3.07, R 1.40, regulator 1.24), worse than 3.26.

Why not adopted: the same run's buffer bench at fast stopped: "recover_after_v300_b0: outp never
gives 3 clean cycles in a row". With buf_en 5 ns after the ring's en at ff -40 C and 0.30 V the
ring ran periods alternating 1.0 / 1.2 ns (mean ~1.1 ns) to the end of the 29 ns run, where the
case with buf_en at the ring's en ran a clean 0.776 ns: at the window's floor the ring has a
second stable mode, entered from a disturbance during its slow start (the coupled gates swing
about 0.8 vring around Vm, so at 0.30 V and -40 C each stage first has to beat its pair: start
9.7 ns at ff, 58 ns at ss, against 0.5 to 0.7 ns for attempt 1). Also seen: Cc 60 / 80 fF did not
shorten the start; kdc 0.4 / 0.5 (Ra 45 / 30 k) gave 3.6 / 2.0 ns at ff and a worse balance on a
weak replica (not rerun on the full-size one). Next: a pair and a DC path that keep one mode at
the floor (kdc 0.4 to 0.5 with the full-size replica, a pair scaled with the main inverter), shown
by a start and mode check at every corner and crossing at 0.30 V before the benches. The cell in
the design is attempt 1 again.

## Attempt 6: kdc 0.5 and the pair at 21 nm (one mode and a quick start at the floor; row met)

Seen first: attempt 5's failure reproduced. This was the buffer bench's recover deck (vco.deck +
own_buffers) at ff, -40 C, vctrl 0.30 V, band 0, with buf_en 5 ns after the ring's en. p0 - n0 ran
a mean period of 1131.8 ps, with max/min 1.24 over the last 10 cycles, and outp never gave 3 clean
cycles. With buf_en at the ring's en it ran a clean 775.5 ps but took 9.88 ns to start. At
ss -40 C (0.30 V, band 0, buf_en with en) the same deck gave 3 edges in 80 ns. Cause, from a
probe deck (every output, g_p0, g_n0, vbias; kdc 0.5, pair at 42 nm, ss -40 C, 0.30 V): after
en the ring falls to its centre, with every node at Vm (0.151 V), and stays there. The
coupled gates see no DC fight; the centre is simply stable there. Start needs the centre's
small-signal loop gain above one, and attempt 5 sits at that edge at the window's floor when
cold. In a slow start a disturbance (buf_en's load step) can leave the second mode. How the
second mode itself works was not analysed: it did not occur in any candidate that started
within ~4 ns.

Change from attempt 5 (952e07c): Ra 70 k -> 30 k (kdc = Rb/(Ra+Rb) 0.3 -> 0.5; the replica's
matching network is Rh1 = Rh2 40 k, a 20 k source, + Rra 10 k = 30 k). The cross-coupled pair
goes from 12 + 12 fins at 42 nm to 12 + 12 fins at 21 nm: about twice the pair's gm for the same
fins, so more negative conductance on each output. The main inverter (72 / 96 fins), Ro 1.6 k,
Cc 40 fF, Rb 30 k, the servo and the band bank are as in attempt 5.

Screen (a scratch harness, not committed: screen.py, multi.py, bal.py, mkvar.py). The screen deck is
the buffer bench's recover deck: bias, regulator, ring and four buffers on their own supplies,
with buf_en at 0 or 5 ns after the ring's en and vctrl as the bench sets it (vring within 2 mV
of it). Start is ring en to the first of 3 cycles of p0 - n0 whose p0 swing is >= 0.8 vring and
whose period is within 2 % of the last cycles' median. One mode means max/min of the last 10
periods <= 1.02. recover is the bench's own recovery_time on outp from buf_en. With buf_en at
5 ns, start reads 5 to 7 ns in every case: the buffers' load step moves the period by more than
2 %. So only the buf_en-at-0 start is quoted. bal is balance.py's three decks at 0.40 V on the
same harness, band 7 only. Candidates, each a change from attempt 5; ff = fast (ff -40 C), ss-40
= ss -40 C 0.665 V; all at 0.30 V, band 0 unless named:

| id | change | ff start, buf_en 0 (ns) | ff buf_en 5 ns: one mode / recover | ff b7 buf_en 5: one mode / recover | ss-40 start | bal b7 np / pn, tt / slow / fast (%) | kept? |
|---|---|---|---|---|---|---|---|
| a5 | none (reproduction) | 9.88 (775.5 ps) | **no** (1.24) / never | not run | no start (3 edges in 80 ns) | (attempt 5 figures) | failure reproduced |
| k4 | Ra 45 k (kdc 0.4) | 4.59 | yes / 1.18 | yes / 1.47 | runs, not settled in 60 ns (1988 ps, 1.058) | -0.13/+0.30, +0.14/-0.07, -0.73/-0.22 | dropped: ss-40 |
| k5 | Ra 30 k (kdc 0.5) | 1.55 | yes / 1.49 | yes / 1.63 | no start in 60 ns (1 edge; probe: all nodes at Vm) | -0.21/+0.33, +0.12/-0.03, -0.99/-0.62 | dropped: ss-40 |
| x24 | pair 24 + 24, 42 nm | 9.30 | yes / 8.90 | yes / 5.68 | no start (2 edges) | not run | dropped |
| x24s | pair 24 + 24, 21 nm | no oscillation (0 edges) | no oscillation | no oscillation | 0 edges | not run | dropped: stages latch |
| k4x24 | kdc 0.4, pair 24 / 42 nm | 3.55 | yes / 1.49 | yes / 1.33 | not run | not run | superseded |
| pg | pair's gates on the next stage's coupled nodes | no start (1 edge) | no start | not run | 0 edges | not run | dropped |
| pgk4 | pg + kdc 0.4 | no start (2 edges) | no start | not run | 1 edge | not run | dropped |
| pgk5 | pg + kdc 0.5 | no start (2 edges) | no start (3 edges) | not run | 5 edges in 60 ns | not run | dropped |
| k5x6 | kdc 0.5, pair 6 + 6 / 42 nm | no start (2 edges) | yes (826.7 ps) / 1.73: started by buf_en | not run | 1 edge | not run | dropped |
| k5cc80 | kdc 0.5, Cc 80 fF | not run | not run | not run | runs, not settled in 40 ns (1488 ps, **1.77**) | not run | dropped |
| k4cc80 | kdc 0.4, Cc 80 fF | not run | not run | not run | 1 edge in 40 ns | not run | dropped |
| k4x12s | kdc 0.4, pair 12 / 21 nm | not run | not run | not run | 8.43, one mode, recover 7.20 | not run | dropped: 8.4 ns |
| k5x24 | kdc 0.5, pair 24 / 42 nm | 1.52 | yes / 1.58 | yes / 1.33 | 4.30, one mode | -0.16/+0.25, +0.31/-0.57, -0.91/+0.00 | dropped: band 7 at 0.40 V 3.91 / 3.68 / 4.22 GHz, 15-17 % slower |
| **k5x12s** | **kdc 0.5, pair 12 / 21 nm** | **1.37** | **yes / 1.22** | **yes / 1.38** | **4.10, one mode** | -0.08/+0.28, +0.33/-0.30, -0.87/-0.37 (4.695 / 4.469 / 5.061 GHz) | **best** |

Neither the pair nor kdc alone is enough. The pair at 21 nm without kdc 0.5 starts at
ss -40 C in 8.4 ns, and kdc 0.5 without it does not start there. Too strong a pair (24 at
21 nm) latches each stage. A weaker pair (6) does not start at ff. The pair on the coupled
nodes does not run at all at 0.30 V.

k5x12s, the full screen (the same deck; every case single-mode; start with buf_en at the ring's
en; recover with buf_en 5 ns after):

| corner | vring | band | start (ns) | period (ps) | one mode, buf_en 0 / 5 ns (max/min) | recover (ns) |
|---|---|---|---|---|---|---|
| tt | 0.30 | 0 / 7 | 1.33 / 1.30 | 568.6 / 371.5 | yes (1.0001 / 1.0001), yes (1.0000 / 1.0000) | 1.82 / 2.39 |
| slow | 0.30 | 0 / 7 | 0.99 / 0.06 | 465.7 / 292.2 | yes (1.0003 / 1.0002), yes (1.0003 / 1.0003) | 3.63 / 3.27 |
| fast | 0.30 | 0 / 7 | 1.37 / 1.41 | 776.4 / 526.0 | yes (1.0000 / 1.0000), yes (1.0000 / 1.0000) | 1.22 / 1.38 |
| ss -40 C | 0.30 | 0 / 7 | 4.10 / 3.17 | 1206.9 / 763.3 | yes (1.0000 / 1.0000), yes (1.0000 / 1.0000) | 3.23 / 3.53 |
| ff 125 C 0.665 V | 0.30 | 0 / 7 | 0.91 / 0.64 | 294.6 / 203.6 | yes, yes (all 1.0000) | 1.48 / 1.53 |
| tt | 0.50 | 0 / 7 | 0.59 / 0.05 | 274.8 / 185.6 | yes (1.0004 / 1.0004), yes (1.0000 / 1.0000) | 2.93 / 2.62 |
| slow | 0.50 | 0 / 7 | 0.70 / 0.06 | 321.7 / 211.7 | yes (1.0000 / 1.0000), yes (1.0002 / 1.0002) | 3.69 / 3.83 |
| fast | 0.50 | 0 / 7 | 0.27 / 0.20 | 229.9 / 159.8 | yes (1.0012 / 1.0013), yes (1.0003 / 1.0000) | 2.01 / 1.47 |
| ss -40 C | 0.50 | 0 / 7 | 1.01 / 0.47 | 332.2 / 217.0 | yes (1.0006 / 1.0004), yes (1.0000 / 1.0000) | 4.24 / 3.90 |
| ff 125 C 0.665 V | 0.50 | 0 / 7 | 0.27 / 0.05 | 221.9 / 159.9 | yes, yes (all 1.0000) | 1.60 / 1.87 |


Benches on a worktree (bc2674d + `git revert --no-commit 590efff`,
so that benches/vco.py and model/jitter.py equal 952e07c's; analog/ring.sp as run differs from the one in the design in comments only). Each was run
as `signoff sim signoff/mulvane.toml BENCH --corner C [--at ...]
--out DIR`. Balance, np / pn in %:

| band | f tt (GHz) | tt | slow | fast | ss -40 C | ff 125 C 0.665 V |
|---|---|---|---|---|---|---|
| 0 | 3.081 | +0.22 / +0.05 | +0.74 / -0.56 | -0.42 / -0.37 | -0.31 / -0.39 | +0.71 / -0.66 |
| 1 | 3.274 | +0.17 / +0.07 | +0.71 / -0.53 | -0.47 / -0.36 | -0.35 / -0.32 | +0.66 / -0.62 |
| 2 | 3.479 | +0.12 / +0.10 | +0.69 / -0.51 | -0.55 / -0.35 | -0.46 / -0.30 | +0.61 / -0.57 |
| 3 | 3.698 | +0.08 / +0.13 | +0.66 / -0.48 | -0.61 / -0.36 | -0.60 / -0.30 | +0.55 / -0.54 |
| 4 | 3.929 | +0.03 / +0.17 | +0.63 / -0.45 | -0.70 / -0.38 | -0.73 / -0.28 | +0.50 / -0.48 |
| 5 | 4.170 | -0.03 / +0.19 | +0.56 / -0.41 | -0.76 / -0.37 | -0.90 / -0.29 | +0.43 / -0.45 |
| 6 | 4.424 | -0.07 / +0.21 | +0.47 / -0.35 | -0.83 / -0.37 | -1.08 / -0.28 | +0.37 / -0.43 |
| 7 | 4.695 | -0.13 / +0.23 | +0.35 / -0.29 | -0.89 / -0.38 | -1.28 / -0.30 | +0.29 / -0.38 |
| shift_max_pct | | 0.23 | 0.74 | 0.89 | 1.28 | 0.71 |

(out_bal_tt / _slow / _fast / _ssm40 `--corner slow --at temp=-40` / _ff125 `--corner fast
--at temp=125 --at vdd=0.665`; cpu_s 345.7 / 285.3 / 405.9 / 368.5 / 326.4.) The row (2 %) and
the 1.6 % aim hold everywhere. The figures for attempt 5 were 0.24 / 0.49 / 0.55 / 1.08 (Ro 1.7 k) /
0.45 %: slow and fast are now 0.2 to 0.3 % worse.

Buffer bench at fast (out_buf_fast): swing_pct 100.76, duty_nom_pct 50.05, quad_err_deg 0.262,
cin_p / cin_n / cin_cal 0.695 / 0.695 / 1.000 fF, standby_na 0.483, standby_out_mv 6.1e-5,
recover_ns 1.343 (recover.txt: with 0.30 V b0 1.343, with 0.40 V b3 1.271, with 0.50 V b7
1.310, **after 0.30 V b0 1.219 ns**, the case attempt 5 failed). At fast the bench prints
no duty_min/max or quad_mc figures: those are typical-only runs. So `signoff sim` reported
duty_low/high_stretch and quadrature_mismatch "not measured" and exited non-zero. This is not
a failure of the cell, but the tt buffer bench (mismatch seeds) was not run.

Ring bench (out_ring_tt / _slow / _fast, cpu_s 480 / 350 / 503): f_low 1.759 / 2.147 / 1.288
GHz, f_high 5.384 / 4.719 / 6.257 GHz, overlap_min 89.9 / 30.7 / 213.1 %, step_max 6.17 / 6.75 /
5.63 %, Kvco at vmid 7.13-9.66 / 6.09-8.65 / 7.47-8.97 GHz/V, window_margin 28.96 / 45.45 /
**-28.71** mV (tt / slow / fast). Attempt 5 in its whole run gave 28.9 / 41.7 / -28.1 mV. Fast's
window_margin is the open row on the pending list and is no worse here. Every other ring row
is met.

Model bench at slow (out_model_slow, cpu_s 940.9): rj_ps 3.236 (ring_ps 2.81, r_ps 1.212,
reg_ps 1.037, pump_ps 0.153). Attempt 5 gave 3.60 (ring 3.07) and attempt 1 gave 3.26 (ring
2.75). The jitter row (4 ps) is met; the 3.06 ps aim and the 3.0 ps stretch row are not.
Bandwidth N = 16 / 14 / 12 is 8.47 / 12.74 / 7.34 MHz, with peaking 0.68 / 0.64 / 0.75 dB, all
met. The estimate still leaves out Ra, Rb and vbias (model/jitter.py). Its comment's arithmetic
uses Ra || Rb = 21 k, and the value is now 15 k (4kT/15k against Ro's 4kT/1.6k is ~11 % in
power, against 8 % with 21 k; by that argument its share is still under ~1 % of ring_ps). The arithmetic has not
been redone.

What was not run: the balance bench per band on the other seven bands in the screen (only the
bench itself), the buffer bench at tt and slow, the ring bench at the crossings, the model bench
at tt / fast, the pump / wake / loop / cosim benches, and the doubled-wire margins. Attempt 5's
start at tt, slow and ff 125 C was not rerun on this screen. The faster ring at fast (band 7 at
0.40 V 5.061 GHz in the screen, against k5's 4.861) was not checked against the bandwidth row at
fast, which Ro 1.6 k was chosen for (attempt 5: 11.96-15.09 MHz against 18).

Next: the model bench at fast (bandwidth_n16 with the faster ring), the buffer bench at tt
(duty and quadrature under mismatch), and the whole run; then the jitter aim, which this cell
does not reach (3.24 ps).
