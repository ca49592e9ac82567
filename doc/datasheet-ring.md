# Mulvane ring oscillator and buffer (analog/ring.sp, analog/buf.sp)

All figures are from the schematic (transistors, ideal R and C with the corner's spread, 0.15 fF
wire load on every local net), run by the benches named; nothing here is drawn or extracted.

## ring: vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3

Four pseudo-differential stages on vring (last stage crossed). Each output: main inverter
N 18 / P 24 fins, L = 21 nm, through Ro = 6 kOhm x rfac; cross-coupled pair 3 + 3 fins at
L = 42 nm per stage. Band bank per output: 0.25 / 0.5 / 1 fF x cfac behind 1 / 2 / 4-fin NMOS
switches (band 0 slowest, all in). en = 0 holds p0 at vss and n0 at vring (8-fin devices, the same
devices held off on every other output).

Regulator + ring + both buffers, vctrl through 1.5 kOhm into 2.5 pF
(`signoff sim signoff/mulvane.toml ring --corner C`; fast with `--out build/signoff/ring_fast`):

| figure                      | tt     | slow   | fast   | row / budget  |
|-----------------------------|--------|--------|--------|---------------|
| f_low_ghz (b0, 0.30 V)      | 1.484  | 1.712  | 1.222  | <= 3.0        |
| f_high_ghz (b7, 0.50 V)     | 5.172  | 4.662  | 5.722  | >= 4.0        |
| overlap_min_pct             | 73.2   | 27.4   | 148.6  | >= 5          |
| kvco_min_ghz_v              | 5.46   | 3.02   | 7.87   | 10 to 25      |
| kvco_max_ghz_v              | 18.07  | 10.40  | 26.33  | 10 to 25      |
| vring - vctrl, worst (mV)   | 8.9    | 3.4    | 1.1    |               |

Full f(vctrl, band) tables: ring_f_table.csv of each run; curves in plots/ring_tuning.png.
The tt Kvco and vring figures were computed from that run's table with the bench's formula.

Balance, vctrl 0.40 V, every band, delvtrand on every transistor of regulator and ring
(`signoff sim signoff/mulvane.toml balance --corner C`): shift_max_pct 2.59 (tt), 3.33 (slow),
2.43 (fast), worst in band 7 — the row (<= 2 %) is not met; doc/notes/ring-balance.md.

## buf: vdd vss inp inn outp outn

AC-coupled (6 fF x cfac) self-biased input inverters (2/3 fins, Rf 200 kOhm x rfac), 4/6-fin
middle stage with a 1 + 1-fin cross-coupled pair, 12/18-fin output into 20 fF.

| figure (buffer bench, tt, 20 seeds of 15 mV delvtrand per device) | value  | row        |
|-------------------------------------------------------------------|--------|------------|
| swing_pct                                                         | 100.65 | >= 90      |
| duty_nom_pct                                                      | 51.09  |            |
| duty_min_pct                                                      | 50.20  | >= 47 (stretch) |
| duty_max_pct                                                      | 53.00  | <= 53 (stretch) |

outp swing over all 40 points of the ring bench: 99.9 % of vdd at slow, 101.4 % at fast.

Wire loads doubled: not run yet.

## Wake (benches/wake.py)

From rest (every node 0 V), bias and regulator enabled at 1 ns, ring en released at 40 ns,
vctrl 0.40 V; every band nominal plus bands 0 and 7 with seeds 1 and 2 (15 mV delvtrand per
device): at tt, latched_cases = 0 of 12, time_ns = 4.10 (ring en pin at vdd/2 to the end of
the 10th full-swing cycle of p0). Slow and fast: not run yet. Without the en forcing the ring
was seen latched (tt, band 7, seed 1): doc/notes/ring-latch-without-en.md.
