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

The whole transistor PLL at N = 16 started as the logic starts it after a wake (doc/loop.md,
"Loop bench"): the band the logic's search takes at the corner's vmid, vctrl held at the
4.0 GHz voltage of that band, ring and buffers released on ref edge K-4, dividers and detector
on K, pump on K+2, and the reference's edges from K+1 on 150 ps early. Largest step 2 ps, trap.
Runs: the fits under `signoff sim signoff/mulvane.toml loop --corner C` (band, vctrl, Kvco);
the decks of those runs were stopped by signoff's 60-minute limit at tt and fast, so the loop
figures come from scratch runs of the same deck text (benches/loop.py deck(), the same
$SIGNOFF_HEADER and netlist, 90 ns at tt and fast, 130 ns at slow). Plots:
doc/plots/lock_tt.png, doc/plots/lock_slow.png, doc/plots/lock_fast.png.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| vmid / band picked by the search | 0.4115 V / 6 | 0.3818 V / 7 | 0.4395 V / 3 | |
| start vctrl (4.0 GHz in the fit deck) / Kvco there | 0.3989 V / 10.61 GHz/V | 0.3956 V / 6.22 GHz/V | 0.4271 V / 10.62 GHz/V | |
| first error at ref K+1 (fb lags +) | +7.3 ps | +56.5 ps | +53.9 ps | |
| phase_err_ps, worst over the last ten cycles | 34.5 ps | 26.9 ps | 8.0 ps | lock ≤ 20 ps: unmet at tt and slow, met at fast |
| fout_err_ppm over those cycles | -27 ppm | +98 ppm | +417 ppm | lock_count ≤ 500 ppm: met |
| power_mw over those cycles | 0.754 mW | 0.640 mW | 1.018 mW | power ≤ 20 mW (tt): met |
| vctrl at the end (start) | 0.3982 V (0.3989) | 0.3952 V (0.3956) | 0.4271 V (0.4271) | |
| CPU of the deck (wall) | 1618 s (1917 s), 90 ns | 2093 s (2509 s), 130 ns | 1959 s (2266 s), 90 ns | |

Why the lock rows are unmet here: the ring in the whole deck runs faster than in the fits'
regulator-and-ring deck at the same vctrl (the loop moved vctrl down by 0.6 mV at tt and 0.5 mV
at slow, about 0.16 % and 0.08 % of frequency at the measured Kvco), and the phase error that
the slew leaves drains through R·C1 (200 ns at tt, 288 ns at slow): at tt the error turned at
-34.5 ps (60 ns) and was -31.3 ps at 88 ns; at slow it sat at -26.8 ps from 112 to 128 ns. The
first error at tt is only 7 ps because the start's own offset (ring held until K-4, divider's
first edge) is about -143 ps, which the 150 ps step nearly cancels. At fast the deck ran through
at 2 ps (design review R12; doc/notes/loop-timestep.md) and vctrl ended where it started. The
fast fout_err_ppm (+417 ppm) does not match the fb drift over the same cycles (about 0.25 ps a
cycle, some 60 ppm) and is not yet explained. The model's agreement: at slow, model_err_pct = 32.6 % (row <= 20 %: unmet), from a scratch
run of the bench's plant_params and model_errors on the slow run above (the model's block fits
run anew at signoff's slow header; t_cq 70.7 ps measured in the deck): the model's first error
is +89.5 ps against +56.5 ps, and it settles toward +9 ps where the transistors go to -27 ps
(the model's ring is the fit deck's, without the whole deck's frequency offset; see
doc/notes/loop-start-frequency.md). At tt, by the same scratch comparison on the tt run (t_cq
67.9 ps): 40.8 % (model first error +50.8 ps against +7.3 ps: the model's start offset differs
from the deck's by 43 ps). Not measured at fast.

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
