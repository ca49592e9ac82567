# Review table

Each finding of the design review of the plan (R1 to R10), and each case of the second review
(cases 1 to 4), with the test or run that shows it closed, or the part it comes with. Figures
name their run: `signoff sim signoff/mulvane.toml BENCH --corner C` (schematic) unless stated.
A finding whose showing run does not exist yet is open, and its row or part is on
signoff/pending.

## Design review of the plan

| finding | fix in the design | shown by | status |
|---|---|---|---|
| R1 bandwidth and peaking judged on the wrong quantity | filter sized on the closed-loop -3 dB bandwidth and peaking, ζ ≈ 1.5, C2 = C1/40, regulator pole 420 MHz at tt (doc/loop.md) | model bench's bw_mhz and peaking_db, every band, every corner | open: the model bench is not built (rows bandwidth, peaking pending); doc/loop.md gives 12.0 MHz, 0.78 dB at the tt lock point by arithmetic |
| R2 spreads multiply past the bandwidth window | resistor-referenced bias, Icp ∝ 1/R (analog/bias.sp) | pump bench icp_r_mv at three corners: 59.5 / 57.7 / 60.5 mV (tt / slow / fast, R = 1.5 kΩ); reg bench ib_rfac_ua 10.30 / 10.05 / 10.41 µA | Icp·R flat: closed. The bandwidth row at three corners needs the model bench, and the measured Kvco moves more than ±30 % over the bands (5.5 to 18 GHz/V at tt), so the per-band pump trim is still to come: open |
| R3 jitter budget too low for the resistor and the regulator | Icp 40 µA, R 2.0 kΩ, C1 100 pF; regulator noise | reg bench noise_nv_rthz at 10 MHz: 6.18 at slow (limit 7), 4.17 tt, 3.14 fast | regulator noise closed; the model's jitter by source is not built: open |
| R4 the detector holds a stale up while the divider is stopped | PFD reset input rstb (clears and holds both flip-flops and both flags), dividers with asynchronous reset (div_run) | pump bench: flag cases with rstb low and the wake case, flag_errors = 0 of 64 checks at tt, slow, fast; wake_dv_mv -0.032 / -0.163 / -0.011 mV (vctrl change at wake) | transistor side closed; the logic bench's search cases are not built: open |
| R5 the lock detector sees one sign only | lup = up still high τw after ref, ldn = dn still high τw after fb, one decision a cycle (analog/pfd.sp) | pump bench flag_errors = 0 (fb lagging and leading, wide and narrow, stuck up, stuck dn), τw 149 / 209 / 111 ps (tt / slow / fast); row pfd_flags | flags closed; the logic's loss-of-lock cases and figures ending on phase error come with the logic and the model: open |
| R6 the preset cannot reach vmid before the search | vmid block, ≤ 1 kΩ while preset; R bypassed in preset; presetb made inside the filter | reg bench vmid_rout_ohm 540 / 790 / 374 Ω; vmid_settle_ns through the filter's gates 2102 / 3451 / 1177 ns | open: the filter's preset gates add about 3 kΩ (pending: preset_settling); the cold-start count comes with the logic |
| R7 Kvco stated two ways | loop sized from the measured Kvco | ring bench Kvco table: 5.46 to 18.07 GHz/V at tt, 3.02 to 10.40 at slow, 7.87 to 26.33 at fast (doc/datasheet-ring.md) | closed (the table exists at three corners); its spread feeds R2 |
| R8 the ring can outrun the divider above the window | divider_headroom measured at the top band with vctrl at vdd - 0.12 V | divider bench headroom_pct ≥ 150 at tt, slow, fast (the step list stops at 2.5 × the ring's top; every step counted right); ring top 5.18 / 4.67 / 5.58 GHz | closed for the divider; the preset before relock comes with the logic |
| R9 the search cannot tell a range end from an impossible target | closed-loop trial after the search, at most 2 retries, cal_fail only at a railed end band | model's cold start at slow N = 16 and fast N = 12; logic bench's unreachable case | open: logic and model not built |
| R10 CI budget | corners side by side in signoff; the loop started within 1 % and stopped by its stop time | the wall time that .ci/run prints at its end | shown at each CI run |

## Second review of the plan (cases found by reading; each was run where a part exists)

| case | what was run | result |
|---|---|---|
| 1 the ring can latch instead of oscillating when it wakes | wake bench: all nodes at 0 V, bias and regulator enabled, ring en released after vring is up, every band and bands 0 and 7 with two mismatch seeds (benches/wake.py; row wake_unlatched); scratch runs without the forcing | held for the plan: without the forcing the ring stayed latched at tt (band 3 nominal, band 7 seed 1; doc/notes/ring-latch-without-en.md). Fixed: ring en holds p0 low and n0 high until the logic releases it (port ring_en at the top); wake bench latched_cases = 0 of 12 at tt, time 4.10 ns. A whole-loop run that released ring en 0.2 ns into power-up, while vring was still rising, gave no oscillation (outp made two edges in 35 ns; doc/notes/loop-ring-start.md), so the logic must release ring_en only after its vring wait |
| 2 settling after a wake can count as loss of lock | not run: the logic is not built | rule written into the logic's description (signoff/pending, key logic): ignore loss-of-lock flags after a wake until lock is first declared, with a time-out; relock measured with the logic in the loop over release phases spanning one ring period |
| 3 the late flags are latched, but nothing says when they clear | pump bench flag sequence: wide, narrow, stuck up, stuck dn, both signs, rstb low, wake (row pfd_flags) | held for the plan. Fixed: each flag is one decision per reference cycle (a flip-flop clocked τw after ref, or after fb, samples up or dn), so a stuck pulse sets it every cycle and a clean cycle clears it; flag_errors = 0 at tt, slow, fast |
| 4 the divider's reset state is not defined | divider bench: delay from release to the first fb rise, N = 12, 14, 16, each corner (rows divider_first_edge_12/14/16) | held for the plan. Fixed: the counter resets to a state whose first fb rise comes on input edge N; excess over N periods -97.7 / -84.9 / -107.1 ps at N = 16 (tt / slow / fast), the release phase within a clock period being most of it. The model (not built) must take this delay (signoff/pending, key model) |
