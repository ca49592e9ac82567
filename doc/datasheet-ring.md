# Mulvane ring oscillator, regulator and buffer (analog/ring.sp, analog/reg.sp, analog/buf.sp)

All figures are from the schematic (transistors, ideal R and C with the corner's spread, 0.15 fF
wire load on every local net), run by the benches named; nothing here is drawn or extracted.

## ring: vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3

Four pseudo-differential stages on vring (last stage crossed), width-scaled x4 from the first
cut (design review R13). Each output: main inverter N 72 / P 96 fins, L = 21 nm, through
Ro = 1.5 kOhm x rfac; cross-coupled pair 12 + 12 fins at L = 42 nm per stage; fixed load
Cf = 1.57 fF x cfac. Band bank per output: seven thermometer segments (segment j in while
band < j) of 1.129 / 1.036 / 0.952 / 0.876 / 0.806 / 0.743 / 0.685 fF x cfac behind 5 / 4 / 4 /
4 / 3 / 3 / 3-fin NMOS switches, decoded from band2..band0 by two-input gates on vdd (band 0
slowest, all in). en = 0 holds p0 at vss and n0 at vring (32-fin devices, the same devices
held off on every other output). Why each size: the comments in analog/ring.sp;
the bank's design: doc/notes/ring-band-steps.md.

Regulator + ring + both buffers, vctrl through the filter's impedance; each band at 0.30 V, at
the corner's vmid (the vmid block's own output, .op in the bench) and at 0.50 V. Runs:
`signoff sim signoff/mulvane.toml ring --corner C` (tt: `--out build/signoff/ring_tt`). The fast
column was computed with the bench's own functions (benches/ring.py: band_steps_pct,
parabola_slope, measure.overlap_pct, mulvane.band_search_pick) from the table of a fast run of
the same netlist whose last step failed on a stale helper name (doc/notes/ring-bench-runs.md):
its decks all ran; outp swing was not kept for it.

| figure | tt | slow | fast (from the table) | row / aim |
|---|---|---|---|---|
| vmid_v (vmid / vdd) | 0.4115 (0.588) | 0.3818 (0.574) | 0.4395 (0.598) | |
| f_low_ghz (b0, 0.30 V) | 1.593 | 1.792 | 1.453 | <= 3.0 |
| f_high_ghz (b7, 0.50 V) | 4.943 | 4.340 | 5.644 | >= 4.0 |
| overlap_min_pct | 75.8 | 31.9 | 133.2 | >= 5 |
| step_max_pct / step_min_pct at vmid | 7.18 / 6.85 | 7.76 / 7.49 | 6.57 / 6.05 | <= 8 (band_step) |
| kvco_vmid_min / max (GHz/V) | 7.38 / 10.34 | 5.22 / 7.41 | 8.62 / 11.02 | 8 to 12 at the lock point |
| band_n16 / band_n12 (search at vmid) | 6 / 1 | 7 / 4 | 3 / 1 | |
| vring_err_max_mv | 1.27 | 3.86 | 0.79 | |
| outp_swing_min_pct | 101.2 | 100.3 | not kept | |
| cpu_s | 1058.0 | 783.6 | (run lost) | |

f at vmid per band (GHz) and Kvco at vmid (GHz/V):

| band | tt f | tt Kvco | slow f | slow Kvco | fast f | fast Kvco |
|---|---|---|---|---|---|---|
| 0 | 2.7481 | 7.38 | 2.3364 | 5.22 | 3.4245 | 8.62 |
| 1 | 2.9455 | 7.80 | 2.5177 | 5.55 | 3.6493 | 9.03 |
| 2 | 3.1508 | 8.22 | 2.7085 | 5.91 | 3.8780 | 9.39 |
| 3 | 3.3721 | 8.66 | 2.9143 | 6.23 | 4.1233 | 9.74 |
| 4 | 3.6118 | 9.10 | 3.1398 | 6.58 | 4.3873 | 10.07 |
| 5 | 3.8593 | 9.52 | 3.3750 | 6.91 | 4.6527 | 10.40 |
| 6 | 4.1272 | 9.93 | 3.6292 | 7.17 | 4.9365 | 10.71 |
| 7 | 4.4187 | 10.34 | 3.9079 | 7.41 | 5.2434 | 11.02 |

Steps at vmid, band 0 -> 1 first (%): slow 7.76, 7.58, 7.60, 7.74, 7.49, 7.53, 7.68; fast 6.57,
6.27, 6.33, 6.40, 6.05, 6.10, 6.22; tt 7.18, 6.97, 7.02, 7.11, 6.85, 6.94, 7.06.

Kvco at vmid: the slope at vmid of the parabola through the band's three levels. The search
picks among bands 1 to 7 only (4, then 4 +- 2, then +- 1); band 0 is reached by the closed-loop
trial. Tuning curves: plots/ring_tuning.png (regenerate with benches/plot_tuning.py from each
run's ring_f_table.csv).

Reach (design review R11). Lock points, from the parabola through each band's three levels
(approximate, the fast curves bend strongly below vmid): slow, N = 16 in band 7 at 0.395 V
(vmid + 13 mV), N = 12 in band 4 at 0.362 V (-20 mV); fast, N = 16 in band 3 at 0.428 V
(-12 mV), N = 12 in band 1 at 0.383 V (-57 mV; band 0, which only the closed-loop trial reaches,
at 0.398 V, -41 mV). At fast the lowest band sits at 3.42 GHz at vmid, not the ~3.1 GHz aimed
at: with every step at slow held under 8 %, the corners' spread (the same bank is 1.44x faster
at fast than at slow in band 0) leaves it there (doc/notes/ring-band-steps.md). Kvco at vmid at
slow is 5.2 to 7.4 GHz/V, under the 8 to 12 GHz/V aim.

## reg: vdd vss en ib vctrl vring

Unchanged OTA (128-fin input pair in weak inversion, 48-fin mirror, 150 uA tail, 3 pF x cfac
from the pass gate to vdd); pass device 448 fins (224 for the first cut), Rb 1 kOhm x rfac
(2 kOhm), 50 fF x cfac on vring. Why: analog/reg.sp; the 896-fin trial: doc/notes/reg-scale-offset.md.

`signoff sim signoff/mulvane.toml reg --corner C` (fast: `--out build/signoff/reg_fast`); the ring
and regulator currents are the bench's reg_runs.txt (ring current at the ring's supply pin,
mean over the tone window):

| figure | tt | slow | fast | row / aim |
|---|---|---|---|---|
| bw_mhz, worst of five runs | 320.1 | 133.9 | stopped | >= 90 (plan >= 200 at tt) |
| pm_deg, worst | 83.1 | 86.5 | stopped | >= 45 |
| noise_nv_rthz at 10 MHz, worst | 4.16 | 5.97 | stopped | <= 7 at slow (R3) |
| track_err_mv | 1.14 | 2.23 | stopped | a few mV |
| wake_ns (worst of 0.30 / 0.40 / 0.50 V) | 13.33 | 16.33 | 9.74 / 6.64 / stopped (scratch) | the logic waits 32 ns |
| ring current, 0.30 / 0.40 / 0.50 V, band 0 (mA) | 0.093 / 0.229 / 0.399 | 0.120 / 0.246 / 0.418 | stopped | |
| Rb current at 0.40 V (mA, vring / Rb) | 0.40 | 0.33 | 0.50 | |
| cpu_s | 1362.7 | (not printed: the slow run came before the bench printed it) | stopped |

Fast: the bench stopped in its third wake run (vctrl 0.50 V) on "timestep too small" at the en
driver's inner node (doc/notes/reg-fast-wake-timestep.md); the first two wake times are read
from their waveforms by the bench's rule. No fast bandwidth, margin or noise figure yet.
The tt and slow runs came before the bench's buffers moved to ring_en (main); fast likewise. |

The OTA's tail adds 0.15 mA; the pass device carries ring + Rb. Band 7 draws the same current
as band 0 within 2 % (C f is near constant across the bank).

## Balance

Not run on the width-scaled ring with the thermometer bank in the time of this revision. First
cut (the unscaled ring, binary bank): shift_max_pct 2.59 (tt), 3.33 (slow), 2.43 (fast), worst in
band 7; doc/notes/ring-balance.md.

## buf: vdd vss en inp inn outp outn

AC-coupled (6 fF x cfac) self-biased input inverters (2/3 fins, Rf 200 kOhm x rfac), 4/6-fin
middle stage with a 1 + 1-fin cross-coupled pair, 12/18-fin output into 20 fF. Measured with the
first-cut ring (not rerun on the x4 ring):

| figure (buffer bench, tt, 20 seeds of 15 mV delvtrand per device) | value  | row        |
|-------------------------------------------------------------------|--------|------------|
| swing_pct                                                         | 100.65 | >= 90      |
| duty_nom_pct                                                      | 51.09  |            |
| duty_min_pct                                                      | 50.20  | >= 47 (stretch) |
| duty_max_pct                                                      | 53.00  | <= 53 (stretch) |

Wire loads doubled: not run yet.

## Wake (benches/wake.py)

First-cut ring, from rest: latched_cases = 0 of 12 at tt, time_ns = 4.10. Not rerun on the x4
ring in this revision.
