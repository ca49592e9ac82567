# Mulvane datasheet

4 GHz integer-N supply-regulated ring PLL, 250 MHz reference, N = 16 (12 and 14 built in the
divider, not yet judged in a loop), ASAP7 LVT, 0.7 V ±5 %, -40 to 125 °C. Pre-layout: every
figure here is from the schematic (transistors, ideal R and C with the corner's ±20 % spread,
an estimated 0.15 fF of wire on every local net) unless it says model; nothing analog is drawn
or extracted. Corners: tt = tt / 0.7 V / 25 °C; slow = ss / 0.665 V / 125 °C, R and C +20 %;
fast = ff / 0.735 V / -40 °C, R and C -20 %. Each figure names its run; the sign-off run's
table is in the README.

Not built yet, so not in this datasheet: the model's figures (jitter, relock, cold start,
bandwidth and peaking as rows), the control logic and its layout, the margins with doubled wire
loads (signoff/pending).

## Whole loop (benches/loop.py)

The whole transistor PLL at N = 16 (every analog block as transistors, controls through kit
inverters, outputs into 20 fF), preset band and control voltage, started with fb lagging, run
150 ns at a 2.5 ps largest step: `signoff sim signoff/mulvane.toml loop --corner tt`, filter
R = 2.0 kΩ, C1 = 100 pF, C2 = 2.5 pF, Icp ≈ 40 µA. Plot: doc/plots/lock_tt.png.

| figure (tt) | value | row |
|---|---|---|
| preset band / control voltage (regulator + ring + buffer runs) | 6 / 0.4087 V (+0.19 % in frequency) | |
| Kvco at the preset (secant in band 6) | 9.44 GHz/V | |
| start: control voltage trimmed in the whole deck, frequency error | 0.4075 V, +0.004 % | |
| first phase error (fb lags) | 152.6 ps | 100 to 200 ps, bench setting |
| phase_err_ps, worst \|error\| over the last ten reference cycles | 12.8 ps | lock_typical ≤ 20 ps: met |
| mean error over those cycles (fb leads) | -11.6 ps | |
| fout_err_ppm, mean output frequency over those cycles | -71 ppm | lock_count ≤ 500 ppm |
| power_mw, whole PLL in lock, buffer and 20 fF loads included | 0.50 mW | power ≤ 20 mW |

The error falls within 20 ps 33 ns after the first comparison (about eight reference cycles)
and then drains slowly (-14 ps at 85 ns, -10 ps at 145 ns): the tail of the integral path
through R·C1 = 200 ns.

The whole sign-off run of .ci/run (fresh clone, 2026-12-20; the loop deck then also had
chgtol = 1e-17, itl1 = 500) gave at tt 13.8 ps, -74 ppm, 0.50 mW (first error 152.5 ps); at
slow 26.3 ps (unmet: Kvco at the slow preset is 4.2 GHz/V, so the loop is slower and still
draining), +376 ppm, 0.44 mW; at fast the run stopped with "timestep too small" 28.8 ns in
(doc/notes/loop-timestep.md).

## Sections by block

- Ring and buffer: doc/datasheet-ring.md (range, overlap, Kvco table, balance, buffer swing and
  duty, wake). Tuning curves: doc/plots/ring_tuning.png.
- Detector, pump and filter: doc/pump.md (spur, Icp, mismatch, leakage, flags, reset delay).
  Plots: doc/plots/pump_icp.png, doc/plots/pump_lock.png.
- Dividers: doc/datasheet-div.md (headroom, divide ratio, first-edge delay, supply current).
- Loop filter values from the measured Kvco: doc/loop.md.

## Bias, regulator, vmid (benches/reg.py)

Regulator: NMOS-input five-transistor OTA (128-fin pair in weak inversion, 150 µA tail mirrored
1:15 from the bias), 224-fin PMOS pass device, 3 pF·cfac from the pass gate to vdd (dominant
pole), 50 fF·cfac on vring and 2 kΩ·rfac from vring to ground (a fixed load that keeps the loop
stable on the ring's 20 to 120 µA). Bias: Vgs of a 1-fin reference device across 40 kΩ·rfac,
outputs 1:1 PMOS (4 fins, L 63 nm). vmid: a 440 / 510 Ω·rfac divider of vdd switched in by
preset, reaching vmid through a 256-fin PMOS gate.

Figures: scratch runs of benches/reg.py with signoff's header and the cells set by hand, at each
corner; the tt figures were repeated under `signoff sim signoff/mulvane.toml reg --corner tt`.

| figure | tt | slow | fast | row / budget |
|---|---|---|---|---|
| bw_mhz, vctrl to vring loaded by the running ring, worst over 0.30-0.50 V | 420.0 | 163.8 | 897.5 | ≥ 90 (plan ≥ 200 at tt) |
| pm_deg | 76.9 | 83.1 | 70.8 | ≥ 45 |
| track_err_mv, static \|vring - vctrl\| | 1.39 | 3.31 | 0.96 | |
| noise_nv_rthz at 10 MHz | 4.17 | 6.18 | 3.14 | ≤ 7 at slow (design review R3) |
| wake_ns, en to vring within 5 mV | 12.8 | 15.1 | 9.5 | the logic's vring wait |
| ib_ua / ib·rfac (µA) | 10.30 / 10.30 | 8.38 / 10.05 | 13.02 / 10.41 | I ∝ 1/R |
| vmid_v / vmid_rout_ohm | 0.412 / 540 | 0.382 / 790 | 0.440 / 374 | ≤ 1 kΩ (R6) |
| vmid_settle_ns into C1 + C2 through the filter's gates | 2102 | 3451 | 1177 | open: the gates add ~3 kΩ |
