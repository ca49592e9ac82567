# Detector, charge pump and loop filter (analog/pfd.sp, analog/cp.sp, analog/lpf.sp)

All figures are from the schematic (transistors, ideal R and C with the corner's spread,
{cwire} on every local net), bench benches/pump.py, run by
`signoff sim signoff/mulvane.toml pump --corner CORNER` (slow and fast with
`--out build/signoff/pump_slow` / `pump_fast`). Nothing analog is drawn.

## Ports and blocks

| block | ports | what it is |
|---|---|---|
| pfd | vdd vss ref fb rstb up upb dn dnb lup ldn | two precharge flip-flops (D = 1) with keepers, AND reset through NOR + one 2x-L inverter + NAND with rstb; up/upb, dn/dnb aligned by a pass gate and a weak cross-coupled pair; lup, ldn: static master-slave flip-flops (D = up / dn) clocked by ref / fb through 8-inverter delay lines (L = 105 nm) |
| cp | vdd vss up upb dn dnb en ib vctrl | Icp = 4 ib each way, steered between vctrl and a dummy node held by a 5-transistor unity-gain buffer (NMOS pair, 10 uA tail mirrored from the same ib); a replica loop (second 5-transistor amplifier, 5 uA tail) sets the up current equal to the down current at the present vctrl; switch gates from NAND/NOR with en; standby clamps when the bias is off |
| lpf | vdd vss vctrl preset vmid | R 2.0 kOhm, C1 100 pF, C2 2.5 pF (x rfac, x cfac), node c1 between R and C1; preset: two series transmission gates vctrl-vmid and one bypassing R; presetb made inside |

Key sizes (L = 21 nm unless said): up source 32 fins / down sink 16 fins at L = 84 nm, replica
16 / 8; up switches 12 fins, down switches 6 fins; input diode 4 fins L = 84 nm; buffer pair 8
fins L = 42 nm; replica amplifier pair 8 fins L = 42 nm; Cc 1 pF (pg to vdd), dummy 0.5 pF.
Detector flip-flops 2-3 fins; output drivers 3 fins. Preset gates 256 + 256 fins each side (two
in series), R bypass 192 + 192 fins, presetb inverter 8 + 8 (design review R15; the preset
bench below).

## Figures

| figure | tt | slow | fast | note |
|---|---|---|---|---|
| spur_dbc (row <= -35) | -90.6 | -94.1 | -94.2 | Kvco 25 GHz/V (see pump-spur note) |
| ripple_uv, 250 MHz component of vctrl | 0.587 | 0.397 | 0.389 | |
| spo_ps, static phase offset | 1.75 | 1.93 | 1.27 | fb lag that zeroes the net charge |
| icp_up_ua / icp_dn_ua at 0.40 V | 40.64 / 40.65 | 32.82 / 32.84 | 51.65 / 51.65 | Icp = 4 ib, ib proportional to 1/R |
| icp_r_mv, Icp x R at 0.40 V | 59.5 | 57.6 | 60.5 | design review R2: 57.6-60.5 mV over the corners |
| mismatch_pct, worst over 0.30-0.50 V | 0.13 | 2.83 | 0.015 | |
| vctrl_top_v, held up, current still half | 0.653 | 0.609 | 0.684 | vdd - 0.05 V |
| leak_na, standby, from vctrl | 0.073 | 0.122 | 0.070 | budget 5 nA |
| droop_mv over 10 us standby | 0.0073 | 0.0104 | 0.0086 | budget 0.5 mV |
| tau_w_ps, ref to flag clock | 149.4 | 209.2 | 110.9 | |
| reset_delay_ps, up/dn overlap in phase | 36.3 | 49.8 | 28.0 | |
| flag_errors of flag_checks | 0 of 64 | 0 of 64 | 0 of 64 | |
| wake_dv_mv, vctrl change over 4 cycles after wake | -0.032 | -0.163 | -0.011 | no stale up (R4) |

The flags read "up (dn) still high tw after the ref (fb) edge". As a phase error, lup sets for
fb lagging by more than tw less the detector's delay and the overlap: ~90 ps at tt
(149 - 23 - 36), ~64 ps at fast (111 - 19 - 28). ldn is clocked by fb: with fb leading by a
little more than tw it changes shortly before the ref edge at which the logic samples it, so
the logic takes it through two flip-flops.

Plots: doc/plots/pump_icp.png (Icp against vctrl, held up and dn, three corners),
doc/plots/pump_lock.png (in lock at tt), made by
`PYTHONPATH=. python3 benches/pump_plots.py doc/plots tt=... slow=... fast=...` from the
run folders above.

## Preset path and standby leakage (preset bench)

From `signoff sim signoff/mulvane.toml preset --corner C` (benches/preset.py: bias, vmid, pump,
filter, regulator and the held ring, as they sit on vctrl at the top level):

| figure (preset bench) | tt | slow | fast | row |
|---|---|---|---|---|
| path_ohm | 583.8 | 827.8 | 414.0 | preset_path <= 1000 |
| vmid_ohm | 463.7 | 658.9 | 333.5 | |
| settle_ns | 372.5 | 608.8 | 218.9 | preset_settle <= 900 |
| vctrl_preset_v | 0.41149 | 0.38183 | 0.43947 | |
| inject_mv | 3.56 | 4.04 | 2.77 | |
| r_open_pct | 100.00 | 99.997 | 100.00 | preset_bypass_open 99 to 101 |
| leak_na (of it the filter's gates) | 0.518 (0.518) | 0.818 (0.794) | 0.684 (0.679) | preset_leak <= 5 |
| droop_mv, 10 us | 0.057 | 0.073 | 0.090 | preset_droop <= 0.5 |
| cpu_s | 158.8 | 158.4 | 164.1 | |

With the width-scaled ring and regulator in the deck; the standby runs carry rshunt
(doc/notes/preset-fast-timestep.md), which adds a few pA to the leakage and the droop.

path_ohm is the small-signal resistance that charges C1 (vmid's source, both vmid gates, the
bypass in parallel with R), vmid_ohm vmid's own share; settle_ns runs from the preset pin, all
nodes at 0 V, to vctrl within 1 mV of its preset value for good; leak_na is the current out of
vctrl held at 0.40 V in standby (preset, reg_en, cp_en low), almost all of it the filter's
gates; droop_mv is vctrl's fall over 10 us of standby from 0.40 V on C1 + C2; r_open_pct the
filter's R with the gates off against its written value; inject_mv vctrl's step when preset
falls. The first cut's gates (8 + 8 fins, bypass 4 + 4) gave 5426 Ohm and 3567 ns at slow
(doc/notes/preset-path.md).

Not yet measured here: the pump and preset figures with doubled wire loads.
