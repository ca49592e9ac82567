# ring: sign of delvtrand on each device type

What was needed: the balance bench shifts thresholds with the BSIM-CMG instance parameter
`delvtrand`, and its sign differs between device types in what it means for |Vt|.

Run: a DC operating point (ngspice 45, OSDI BSIM-CMG, 7nm_TT.pm, 25 °C), one fin, L = 21 nm,
|Vgs| = |Vds| = 0.40 V, each device with delvtrand = 0 and = +0.03, printing ids and vth:

| device   | delvtrand | ids (uA) | vth (V)  |
|----------|-----------|----------|----------|
| nmos_lvt | 0         | 10.14    | +0.2898  |
| nmos_lvt | +0.03     | 12.98    | +0.2598  |
| pmos_lvt | 0         | -7.32    | -0.2594  |
| pmos_lvt | +0.03     | -9.53    | -0.2294  |

So +0.03 lowers |Vt| by 30 mV and raises the current of both types (+28 % N, +30 % P at this
bias). Hence:

- "Vtn +30 mV" is nmos delvtrand = -0.03; "|Vtp| -30 mV" is pmos delvtrand = +0.03;
- the reverse case is nmos +0.03 with pmos -0.03.

`alter @n.<instance path>[delvtrand]=...` reaches the OSDI instance parameter inside a
subcircuit (checked: `show` prints the new value and the current moves as in the table), so the
benches apply shifts and mismatch from the bench, with no parameter in the cells.
