# ring: the balanced delay cell, and why the first cut missed the balance row

Row: at vctrl = 0.40 V, in every band, the frequency moves at most 2 % when Vtn rises 30 mV
with |Vtp| falling 30 mV, and in reverse (balance.shift_max_pct, every corner).

## Equations

Per output, one main inverter on vring charges the node (PMOS, rise) and discharges it (NMOS,
fall); the period of the four-stage ring is the sum of four rises and four falls:

    T = 4 (tr + tf),   tr = C dV / Ip,   tf = C dV / In

In the strong-inversion picture of the reference (SOS, 2.5 V), tr ~ 1/(Vsg - |Vtp|) and
tf ~ 1/(Vgs - Vtn)^2. On vring = 0.40 V the LVT devices sit 0.11 to 0.14 V above threshold
(vth 0.29 V N, 0.26 V P at 0.4 V, tt; docs/notes/ring-delvtrand-sign.md) and a 30 mV shift moves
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
4.3 GHz aim). That costs Kvco (docs/notes/ring-kvco-low.md), which is already under budget.
