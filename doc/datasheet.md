# Mulvane datasheet

## The IP

Mulvane is the transmit clock of a forwarded-clock die-to-die link: a supply-regulated ring PLL
that multiplies a 250 MHz reference by N = 12, 14 or 16 to 3.0, 3.5 or 4.0 GHz, with
differential outputs and a quadrature pair (90 degrees behind) for the link's 20 fF, on ASAP7 LVT FinFET models at 0.7 V ±5 % and -40 to
125 °C. A charge-pump loop (PFD, steering pump, series-RC filter) drives a regulator whose
output supplies a four-stage pseudo-differential ring with a seven-segment band bank; the
control logic picks the band by counting, closes the loop, declares lock, parks the PLL in a
standby that holds band and control voltage, and wakes it phase-aligned to the reference so
that it relocks in about a hundred nanoseconds. Pre-layout: every figure here is from the
schematic (transistors, ideal R and C with the corner's ±20 % spread, an estimated 0.15 fF of
wire on every local net) unless it says model or RTL; nothing analog is drawn or extracted.
Corners: tt = tt / 0.7 V / 25 °C; slow = ss / 0.665 V / 125 °C, R and C +20 %; fast = ff /
0.735 V / -40 °C, R and C -20 %. Each figure names its run. The model (doc/model.md), the
control logic (doc/logic.md), the jitter estimate (doc/jitter.md) and the loop's sizing
(doc/loop.md) have documents of their own.

Open items, each with its best figure, are on signoff/pending; the sections below say where a
row is missed.

## Pins

Analog top (analog/mulvane_pll.sp, wiring only; every control comes from the logic):

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 250 MHz reference, CMOS levels |
| band2, band1, band0 | in | ring band, 0 to 7 (thermometer inside the ring) |
| nsel1, nsel0 | in | divide ratio: 0, 1, 2 for N = 12, 14, 16 |
| reg_en | in | bias and regulator on |
| ring_en | in | ring released (low: p0 held low, n0 high, so it cannot wake latched) |
| buf_en | in | output, Q, divider and dummy buffers on (low: outputs parked, leakage only) |
| cp_en | in | pump steering into vctrl (low: pump current into its dummy node) |
| preset | in | filter preset to vmid, R bypassed |
| div_run | in | dividers' asynchronous reset, low = held; div2's release is retimed on dclk's fall |
| pfd_rstb | in | detector out of reset |
| outp, outn | out | the 4 GHz clock to the link (20 fF each) |
| fb | out | divided clock, 250 MHz in lock, to the logic's counter |
| lup, ldn | out | the detector's late flags, to the lock detector |
| outq, outqn | out | the quadrature clock, 90 degrees behind outp, outn (20 fF each); the last two ports |

Control logic (rtl/mulvane_ctrl.sv, clocked by ref): clk, rst_n, fb, lup, ldn in; the enables
above out; a register port (wr, addr[1:0], wdata[7:0] in; rdata[7:0] out one period after
addr); status out: locked, cal_fail, ring_dead, parked, lol (doc/logic.md, "Ports").

## Modes

| mode | how it is entered | what runs | figures (run) |
|---|---|---|---|
| off | rst_n low or CTRL.enable = 0 | nothing: every enable low | - |
| cold start | CTRL.enable = 1 (so from reset) | preset 256 periods, ring released, band search by count, closed-loop trial, lock | 2.370 / 2.910 / 2.110 us to lock within 20 ps at tt / slow / fast (model with the RTL, whole run on cfc0595) |
| locked | the detector sees 64 clean periods | loop closed; STATUS.locked | 0.749 / 0.592 / 1.033 mW (lock run, whole run on cfc0595) |
| standby | CTRL.standby = 1 | everything off, band and vctrl held; STATUS.parked | 0.123 / 3.94 / 0.0073 uA supply, vctrl droop 0.048 / 0.037 / 0.114 mV in 10 us (wake bench, whole run on cfc0595) |
| wake and relock | CTRL.standby = 0 | ring and buffers on ref edge k-4, dividers and detector on k, loop closed; flags ignored until lock | 92 / 96 / 88 ns to lock (model with the RTL, whole run on cfc0595) |
| open loop | CTRL.open_loop = 1 before enable | search, then preset held at vmid with the dividers running | - |
| band override | CTRL.band_override = 1 | one count window at BAND, no trial | - |
| cal_fail | the trial fails in every band tried | preset held, pump and detector off; STATUS.cal_fail | logic bench case (doc/logic.md) |
| ring_dead | two empty count windows | ring and dividers off; STATUS.ring_dead | logic bench case (doc/logic.md) |

Plots (model with the RTL in Icarus, `python3 -m tb.plot_coldstart slow` and
`python3 -m tb.plot_relock`, on the parameter sets of tests/cases/): the cold start at slow,
doc/plots/logic_coldstart_slow.png, and the standby and relock at tt,
doc/plots/logic_relock_tt.png (88 ns from the wake edge to within 20 ps for good, the relock
row's figure at tt), each with the logic's enables marked.

![Cold start at slow, N = 16](plots/logic_coldstart_slow.png)
![Standby and relock at tt, N = 16](plots/logic_relock_tt.png)

## Register map (clk = ref)

| addr | name | bits | after reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [2] band override, [3] open loop, [5:4] nsel (a write of 3 stores 2), [7:6] read 0 | 0x21: enabled, N = 16, so the cold start runs from the reset |
| 1 | BAND | [2:0] override band | 0x04 |
| 2 | STATUS | [0] locked, [1] cal_fail, [2] ring_dead, [3] parked, [4] lol (sticky loss of lock; any write to STATUS clears it), [7:5] band found; read only | 0x00 |
| 3 | KVCO | the fb count of the last search window (64 = on target at the ring's preset frequency); read only | 0x00 |

## Every row

<!-- rows: generated by doc/rows.py; edit that script or rerun it, not this table -->

Generated by doc/rows.py from signoff's values of the whole run of .ci/run on cfc0595 (2026-12-22, SIGNOFF OPEN; the filter's R at 1.975 kOhm) (figures and margins) and of make wire2 on c625e6f (2026-12-22; cwire 0.30 fF at tt, slow and fast, with the mismatch and duty rows at tt and the jitter at slow run at their corner), the ring bench again at the three corners on d339e65 (its fast run on c625e6f stopped on a numerical stop, so that signoff kept no ring value) (wire load doubled). Margin: distance to the nearer bound over that bound (over half the window for a row with two), negative when missed; '-' where the bound is 0. The figure at a corner is the worst of its samples or swept points.

| Row | Limit | Unit | tt | slow | fast | Least margin % | With wire x2: figure, least margin % | Source |
|---|---|---|---|---|---|---|---|---|
| range_low | <= 3 | GHz | 1.847 | 2.104 | 1.656 | 30 | 1.965 at slow, 34 | schematic |
| range_high | >= 4 | GHz | 5.19 | 4.598 | 5.866 | 15 | 4.497 at slow, 12 | schematic |
| band_overlap | >= 5 | % | 77.26 | 33.16 | 135.2 | 563 | 32.79 at slow, 556 | schematic |
| balance | <= 2 | % | 2.471 | 3.098 | 2.167 | -55 | 3.098 at slow, -55 | schematic |
| jitter | <= 4 | ps | n/a | 3.199 | n/a | 20 | 3.132 at slow, 22 | model |
| power | <= 20 | mW | 0.7487 | n/a | n/a | 96 | 0.7866 at tt, 96 | schematic |
| relock | <= 300 | ns | 92 | 96 | 88 | 68 | 100 at slow, 67 | model |
| cold_start | <= 5 | us | 2.37 | 2.91 | 2.11 | 42 | 2.73 at slow, 45 | model |
| bandwidth | 6 to 18 | MHz | 15.69 | 6.657 | 14.03 | 11 | 17.31 at tt, 11 | model |
| peaking | <= 2 | dB | 0.773 | 0.794 | 0.966 | 52 | 1.227 at fast, 39 | model |
| spur | <= -35 | dBc | -93.9 | -102.8 | -87.87 | 151 | -90.35 at fast, 158 | schematic |
| lock_typical | <= 20 | ps | 8.788 | n/a | n/a | 56 | 10.56 at tt, 47 | schematic |
| lock | <= 20 | ps | 8.788 | 10.53 | 7.895 | 47 | 12.67 at slow, 37 | schematic |
| lock_count | <= 500 | ppm | 73.49 | 178.8 | 81.1 | 64 | 265.5 at slow, 47 | schematic |
| model_agreement | <= 20 | % | 5.053 | 1.847 | 12.61 | 37 | 12.62 at fast, 37 | schematic |
| logic_bench | <= 0 |  | 0 | n/a | n/a | - | no value in the sweep | RTL |
| logic_cases | >= 8 |  | 20 | n/a | n/a | 150 | no value in the sweep | RTL |
| logic_reset | <= 0 |  | 0 | n/a | n/a | - | no value in the sweep | RTL |
| slack_setup_slow | >= 0 | ns | not run | n/a | n/a | - | no value in the sweep | flow |
| slack_hold_slow | >= 0 | ns | not run | n/a | n/a | - | no value in the sweep | flow |
| slack_setup_fast | >= 0 | ns | not run | n/a | n/a | - | no value in the sweep | flow |
| slack_hold_fast | >= 0 | ns | not run | n/a | n/a | - | no value in the sweep | flow |
| flow_derate | >= 5 | % | not run | n/a | n/a | - | no value in the sweep | flow |
| flow_route | <= 0 |  | not run | n/a | n/a | - | no value in the sweep | flow |
| regulator_bandwidth | >= 90 | MHz | 318.9 | 133.2 | 643.6 | 48 | 133.5 at slow, 48 | schematic |
| regulator_margin | >= 45 | deg | 83.33 | 86.7 | 78.55 | 75 | 78.73 at fast, 75 | schematic |
| divider_headroom | >= 10 | % | 150 | 150 | 150 | 1400 | 150 at tt, 1400 | schematic |
| buffer_swing | >= 90 | % | 100.7 | 99.83 | 100.8 | 11 | 99.88 at slow, 11 | schematic |
| jitter_stretch (stretch) | <= 3 | ps | n/a | 3.199 | n/a | -6.6 | 3.132 at slow, -4.4 | model |
| duty_low_stretch (stretch) | >= 47 | % | 49 | n/a | n/a | 4.3 | 49.03 at tt, 4.3 | schematic |
| duty_high_stretch (stretch) | <= 53 | % | 52.46 | n/a | n/a | 1.0 | 52.41 at tt, 1.1 | schematic |
| wake_unlatched | <= 0 |  | 0 | 0 | 0 | - | 0 at tt, - | schematic |
| pfd_flags | <= 0 |  | 0 | 0 | 0 | - | 0 at tt, - | schematic |
| divider_count | <= 0 |  | 0 | 0 | 0 | - | 0 at tt, - | schematic |
| divider_first_edge_12 | -250 to 250 | ps | -33.39 | -20 | -43.08 | 83 | -39.04 at fast, 84 | schematic |
| divider_first_edge_14 | -250 to 250 | ps | -33.26 | -19.74 | -43.03 | 83 | -39.01 at fast, 84 | schematic |
| divider_first_edge_16 | -250 to 250 | ps | -33.2 | -19.61 | -43.02 | 83 | -38.99 at fast, 84 | schematic |
| wake_count | <= 0 |  | 0 | 0 | 0 | - | 0 at tt, - | schematic |
| wake_release_margin | >= 25 | ps | 98.37 | 88.98 | 105.2 | 256 | 77.77 at slow, 211 | schematic |
| divider_release_margin | >= 50 | ps | 96.59 | 81.7 | 106.4 | 63 | 67.03 at slow, 34 | schematic |
| wake_fb_offset_spread | <= 125 | ps | 15.31 | 12.71 | 19.11 | 85 | 25.43 at tt, 80 | schematic |
| standby_current | <= 10 | uA | 0.1233 | 3.941 | 0.00732 | 61 | 3.941 at slow, 61 | schematic |
| standby_vctrl_leak | -2 to 2 | nA | 0.4967 | 0.4601 | 0.935 | 53 | 0.9568 at fast, 52 | schematic |
| startup_ring | <= 0 |  | 0 | 0 | 0 | - | 0 at tt, - | schematic |
| startup_preset | -5 to 5 | mV | 0.000905 | -0.002105 | 0.001723 | 100 | -0.002096 at slow, 100 | schematic |
| preset_path | <= 1000 | Ohm | 583.8 | 827.8 | 414 | 17 | 827.8 at slow, 17 | schematic |
| preset_settle | <= 900 | ns | 372.5 | 608.7 | 218.9 | 32 | 608.7 at slow, 32 | schematic |
| preset_leak | <= 5 | nA | 0.5129 | 0.814 | 0.6784 | 84 | 0.814 at slow, 84 | schematic |
| preset_droop | <= 0.5 | mV | 0.05073 | 0.06775 | 0.0834 | 83 | 0.0834 at fast, 83 | schematic |
| preset_bypass_open | 99 to 101 | % | 100 | 100 | 100 | 100 | 100 at slow, 100 | schematic |
| buffer_standby | <= 500 | nA | 7.726 | 215.1 | 0.4811 | 57 | 215.1 at slow, 57 | schematic |
| buffer_parked | <= 10 | mV | 0.001055 | 0.05207 | 6.13e-05 | 99 | 0.05207 at slow, 99 | schematic |
| buffer_recover | <= 8 | ns | 2.577 | 3.576 | 1.736 | 55 | 3.873 at slow, 52 | schematic |
| band_step | <= 8 | % | 5.863 | 6.366 | 5.242 | 20 | 6.887 at slow, 14 | schematic |
| match_spo | -50 to 50 | ps | -8.467 | n/a | n/a | 83 | -10 at tt, 80 | schematic |
| match_spur | <= -35 | dBc | -78.03 | n/a | n/a | 123 | -76.61 at tt, 119 | schematic |
| match_flags | <= 0 |  | 0 | n/a | n/a | - | 0 at tt, - | schematic |

Not in the normal run's values: slack_setup_slow at tt, slack_hold_slow at tt, slack_setup_fast at tt, slack_hold_fast at tt, flow_derate at tt, flow_route at tt.

<!-- end of rows -->

## With the wire load doubled, and the crossings

Nothing analog is drawn, so every local net carries an estimated wire load (0.15 fF). `make
wire2` runs every corner bench at tt, slow and fast with it doubled (0.30 fF, signoff's `--at
cwire=0.3e-15`; no netlist edited), then the rows of one corner, which a sweep over three
corners leaves without a value, at their corner: the mismatch bench and the buffer's duty over
its seeds at tt, the jitter at slow. The column "With wire x2" of the table above comes from
`make wire2` on c625e6f (2026-12-22: the filter's R at 1.975 kOhm), whose ring bench at fast
stopped on a numerical stop in one deck (doc/notes/fast-timestep-order.md), so that signoff
kept no value of the ring's rows at any corner; the ring bench then ran again at the three
corners with the wire doubled on d339e65, which runs such a deck once more reordered (`signoff
sim signoff/mulvane.toml ring --corner fast` and `--corner tt,slow`, each with the same `--at`;
every other bench's decks are the same on both commits). Every row of every analog bench has
its doubled-wire figure at each corner it is judged at; the logic's rows do not depend on the
wire load, and the flow's come from the routed logic (section "Logic layout (flow/)").

With the wire doubled every row is met except balance (3.10 % at slow, missed in the normal
run as well: signoff/pending) and the stretch row jitter_stretch (3.132 ps at slow), and every
row met keeps 10 % of margin or more. Least margins after doubling (%, over the corners;
before doubling in the table above): range_low 34, range_high 12 (4.497 GHz at slow),
band_overlap 556, band_step 14 (6.89 % at slow), bandwidth 11.5 (17.31 MHz at tt), peaking 39,
spur 158, jitter 22, relock 67, cold_start 45, lock 37 (12.67 ps at slow), lock_typical 47,
lock_count 47, model_agreement 37, power 96, regulator_bandwidth 48, regulator_margin 75,
buffer_swing 11, buffer_recover 52, buffer_standby 57, buffer_parked 99, divider_headroom 1400,
divider_first_edge 84, divider_release_margin 34, wake_release_margin 211,
wake_fb_offset_spread 80, standby_current 61, standby_vctrl_leak 52, startup_preset 100,
preset path 17, settle 32, leak 84, droop 83, bypass 100, match_spo 80 (-10.00 ps),
match_spur 119; every count (latched wakes, flags, miscounts, start-up failures) 0; duty over
the seeds 49.03 to 52.41 % (stretch margins 4.3 and 1.1).

The bandwidth was the row that moved most. Before the filter's trim, the same sweep on 77c05af
(R 2.0 kOhm, 2026-12-22) gave 17.57 MHz at tt, 7.2 % of margin: with the wire doubled the
-25 mV regulator offset at tt moves the search's pick from band 5 to band 7 (with the offset,
band 6's count at vmid stays under 64 and band 7's reaches it), and band 7 locks at 0.392 V,
where the ring runs so near its threshold that Kvco is 14.77 GHz/V (band 5 at 0.410 V: 9.53
GHz/V, 10.68 MHz), while the normal wire's slow corner sat at 6.76 MHz. That spread, 2.6 : 1,
fits the row's 3 : 1, so the filter's R went from 2.0 to 1.975 kOhm to centre it (design
review R26; doc/notes/wire2-bandwidth-margin.md): 6.657 MHz at slow with the normal wire
(`signoff sim signoff/mulvane.toml model --corner slow` on c625e6f) and 17.31 MHz at tt with it
doubled, about 11 % at each end. The gain calibration of the plan (design review R2), which
would narrow the spread itself, is not built. Other rows of the two sweeps moved little with
the trim, for example lock at slow 12.39 -> 12.67 ps, jitter 3.124 -> 3.132 ps, peaking at
fast 1.206 -> 1.227 dB, model_agreement at fast 12.51 -> 12.62 %. The start-up bench of the
c625e6f sweep ran its second run at fast at 2 ps (it ran through there); the bench now takes
1 ps with fast devices (doc/notes/startup-fast-timestep.md).

The first whole sweep ran on 9048ba7's benches and netlists (2026-12-21), before the band
bank's refit and the search's new pick (design review R20, R21; doc/notes/wire2-band-step.md,
doc/notes/wire2-loop-gain.md); its values file was not kept. What it found, with each margin
before and after doubling (least over the corners):

| row | before / after doubling, % of margin (9048ba7) | row | before / after |
|---|---|---|---|
| range_low | 40 / 44 | range_high | 8.5 / 6.2 |
| band_overlap | 538 / 535 | band_step | 3.0 / -5.8 (8.47 % at slow) |
| power | 96 / 96 | relock | 63 / 57 |
| cold_start | 43 / 39 | bandwidth | 8.0 / -12.7 (5.24 MHz at slow) |
| peaking | 43 / 46 | spur | 160 / 165 |
| lock_typical | 54 / 51 | lock | 15 / -5.9 (21.17 ps at slow) |
| lock_count | 85 / 89 | model_agreement | 35 / 34 |
| regulator_bandwidth | 49 / 49 | regulator_margin | 73 / 73 |
| buffer_swing | 11 / 11 | divider_first_edge | 83 / 84 |
| wake_release_margin | 251 / 207 | divider_release_margin | 62 / 32 |
| wake_fb_offset_spread | 76 / 80 | standby_current | 61 / 61 |
| standby_vctrl_leak | 55 / 46 | preset rows | path 17, settle 32, leak 83, droop 82, unchanged |
| buffer_standby | 57 / 57 | buffer_recover | 55 / 56 |

Counts were 0 before and after; balance missed either way (3.08 / 3.06 %); jitter 3.028 /
3.002 ps at slow. The three misses (band_step, bandwidth and lock at slow) are met on the
mended design above.

The crossings (`make crossings`: ss at -40 C, ff at 125 C and 0.665 V, ff with R and C +20 %,
ss with R and C -20 %; doc/notes/crossings.md), first run on 9048ba7's benches: rc_slow and
hot_fast_low met every row. After the mends: cold_slow band_step 6.98 % (8.89 before), its
pump and preset benches now run there and meet every row (the pump's standby parks); rc_fast
range_high 4.001 GHz (3.79 before: met, with no margin) and band_step 6.42 % (8.03). Open:
rc_fast's margin, and at cold_slow N = 16 still locks above vmid (band 7 at vmid 3.406 GHz);
the loop and model benches were not run at any crossing (signoff/pending, crossings).

## The control window over temperature, and the delay cell (design review R33, R34, R39, R40, R43)

Figures of this section from the whole run of .ci/run on a1256b6 (README) unless a run is named;
schematic (transistors). What changed in the design for it: vmid follows the lock's own
temperature slope (analog/vmid.sp), the filter's R bypass sits between nodes of its own
(analog/lpf.sp, R39), and the ring bench reads the lock's place over the temperature ramp (row
window_margin). The delay cell is attempt 6 of doc/notes/ring-balance.md (each main inverter's
gate coupled to the previous output and held at a replica servo's level; "ring" section).

### vmid on the lock's slope

In lock f = N x 250 MHz, so with the band held the lock voltage moves as
dv/dT = -(df/dT)/(df/dv): -0.48 to -0.61 mV/C (the table below), whatever share of the stage
delay Ro carries. A search level flat in temperature leaves the lock up to a band step below
vmid at the search's temperature and then moves it 80 to 100 mV over the ramp: a ramp either
way needs more than the 0.30 to 0.50 V window. vmid is now the drop of two diode-connected NMOS
in series fed from vdd (analog/vmid.sp: 256 fins each at about 0.25 uA a fin, R1 1.1 kOhm,
R4 3 kOhm across the pair), -0.46 mV/C below 25 C and -0.53 mV/C above (the lock's own slope
bends the same way), 0.37 V per V of vdd, a few mV higher at ss than at ff:

| | tt (25 C) | slow (ss, 125 C) | fast (ff, -40 C) |
|---|---|---|---|
| vmid (V), flat divider before | 0.4115 | 0.3818 | 0.4395 |
| vmid (V), now | 0.4298 | 0.3737 | 0.4688 |
| preset path (Ohm) / settle to 1 mV (ns) | 624 / 447 | 796 / 636 | 460 / 282 |

(preset bench at three corners on a70d9e4's vmid and fe8b252's filter: every preset and
start-up row met; doc/notes/vmid-diode-op.md for the diode pair's first operating point.)
With the search at slow run at -40 C instead (`signoff sim signoff/mulvane.toml ring --corner
slow --at temp=-40`, vmid 0.448 V) the picks are the same bands and the margin the same
50.2 mV: the lock's place depends on the present temperature only (R40).

### Window margin (row window_margin, at least 20 mV)

The band is the search's pick at the corner's temperature and vmid; the die then goes to the
other end of -40 to 125 C with the band held (tt: to both ends); the lock voltage at each
temperature is the root of the band's f(v) there, from decks the ring bench writes at that
temperature (benches/ring.py). Lock voltages in V:

| corner (search at) | N | band | lock at -40 C | at 25 C | at 125 C | dv/dT (mV/C) | margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 0 | 0.4258 | 0.3919 | 0.3290 | -0.587 | 29.0 |
| tt | 14 | 1 | 0.4597 | 0.4260 | 0.3668 | -0.563 | 40.3 |
| tt | 16 | 4 | 0.4390 | 0.4067 | 0.3473 | -0.556 | 47.3 |
| tt | all | | | | | | **29.0** (vmid 0.4298 V, cpu_s 596) |
| slow | 12 | 2 | 0.4471 | - | 0.3575 | -0.543 | 52.9 |
| slow | 14 | 4 | 0.4539 | - | 0.3674 | -0.524 | 46.1 |
| slow | 16 | 6 | 0.4546 | - | 0.3708 | -0.507 | 45.5 |
| slow | all | | | | | | **45.5** (vmid 0.3737 V, cpu_s 483) |
| fast | 12 | 0 | 0.3748 | - | 0.2713 | -0.627 | -28.7 |
| fast | 14 | 0 | 0.4064 | - | 0.3090 | -0.590 | 9.0 |
| fast | 16 | 0 | 0.4487 | - | 0.3545 | -0.570 | 51.3 |
| fast | all | | | | | | **-28.7** (vmid 0.4688 V, cpu_s 629) |

Met at tt and slow; missed at fast, where the search's fourth trial puts every N on band 0
(4.17 GHz at vmid in the ring bench): N = 12 locks at 0.375 V at -40 C and falls to 0.271 V at
125 C. Before the fourth trial and with attempt 1's cell (whole run on d814354) the margin read
15.5 / 49.4 / -39.8 mV, every N at fast on band 1. The arithmetic and the refit below were made
on attempt 1's cell, whose bank is the same. Arithmetic (design review R43, from the
ring bench's three levels a band at fast and slow): at fast the lock at -40 C must sit at or
above 0.41 V for the fall of about 90 mV to 125 C; band 1 runs 3.73 GHz there (band 0
3.54 GHz), so N = 12 needs band 1 24 % slower at fast, while slow's band 7 must keep 4.0 GHz at
or below 0.398 V (4.345 GHz there now: 8.6 % spare). The bank from band 1 to band 7 spans 1.439
at slow's vmid (6.25 % steps); it would need 1.64, 8.6 % steps, against the band_step row's
8 %. With a search that also reaches band 0 (a fourth trial), 7.5 % steps at slow serve (band 0
to 7: 1.531 now, 1.661 needed). The fourth trial is now built. The refit was run on worktrees of bc2674d (ring and model benches, 2026-12-23; doc/notes/window-bank-regrade.md) and is not adopted: with Cf +1.0 fF and the segments at r = 1.080 the margin reads 39.5 / 26.7 / +5.1 mV (tt / slow / fast; steps 7.04 / 7.85 / 6.16 %), but band 7 at slow then runs 3.81 GHz at vmid, N = 16 locks above vmid where Kvco / N is low, and the model bench's N = 16 bandwidth falls to 5.52 / 5.89 MHz at slow / fast (row 6 to 18); with Cf held (segments alone at r = 1.080) fast reads -11.3 mV with 5.98 MHz at fast. The window at fast and the bandwidth's low end are tied by the fixed pump current: the gain calibration (design review R2) comes first. signoff/pending carries the row.

### Balance, per band (row balance, at most 2 %)

Balance bench (benches/balance.py), every band at vctrl = 0.40 V; np: Vtn +30 mV with |Vtp|
-30 mV, pn the reverse; odd = (np - pn)/2, even = (np + pn)/2, in %; whole run of .ci/run on
a1256b6:

| band | tt np / pn | odd / even | slow np / pn | odd / even | fast np / pn | odd / even |
|---|---|---|---|---|---|---|
| 0 | +0.22 / +0.05 | +0.08 / +0.13 | +0.74 / -0.56 | +0.65 / +0.09 | -0.42 / -0.37 | -0.03 / -0.40 |
| 1 | +0.17 / +0.07 | +0.05 / +0.12 | +0.71 / -0.53 | +0.62 / +0.09 | -0.47 / -0.36 | -0.06 / -0.41 |
| 2 | +0.12 / +0.10 | +0.01 / +0.11 | +0.69 / -0.51 | +0.60 / +0.09 | -0.55 / -0.35 | -0.10 / -0.45 |
| 3 | +0.08 / +0.13 | -0.03 / +0.11 | +0.66 / -0.48 | +0.57 / +0.09 | -0.61 / -0.36 | -0.13 / -0.49 |
| 4 | +0.03 / +0.17 | -0.07 / +0.10 | +0.63 / -0.45 | +0.54 / +0.09 | -0.70 / -0.38 | -0.16 / -0.54 |
| 5 | -0.03 / +0.19 | -0.11 / +0.08 | +0.56 / -0.41 | +0.48 / +0.07 | -0.76 / -0.37 | -0.19 / -0.56 |
| 6 | -0.07 / +0.21 | -0.14 / +0.07 | +0.47 / -0.35 | +0.41 / +0.06 | -0.83 / -0.37 | -0.23 / -0.60 |
| 7 | -0.13 / +0.23 | -0.18 / +0.05 | +0.35 / -0.29 | +0.32 / +0.03 | -0.89 / -0.38 | -0.25 / -0.64 |
| shift_max_pct | 0.23 | cpu_s 439 | 0.74 | cpu_s 362 | 0.89 | cpu_s 514 |

At the two temperature crossings (balance bench, `signoff sim signoff/mulvane.toml balance
--corner slow --at temp=-40` and `--corner fast --at temp=125 --at vdd=0.665`, on a worktree of
bc2674d with attempt 6's ring and its benches/vco.py, the same circuit as a1256b6, 2026-12-23):

| band | ss -40 C np / pn | odd / even | ff 125 C 0.665 V np / pn | odd / even |
|---|---|---|---|---|
| 0 | -0.31 / -0.39 | +0.04 / -0.35 | +0.71 / -0.66 | +0.69 / +0.02 |
| 1 | -0.35 / -0.32 | -0.02 / -0.33 | +0.66 / -0.62 | +0.64 / +0.02 |
| 2 | -0.46 / -0.30 | -0.08 / -0.38 | +0.61 / -0.57 | +0.59 / +0.02 |
| 3 | -0.60 / -0.30 | -0.15 / -0.45 | +0.55 / -0.54 | +0.55 / +0.01 |
| 4 | -0.73 / -0.28 | -0.23 / -0.51 | +0.50 / -0.48 | +0.49 / +0.01 |
| 5 | -0.90 / -0.29 | -0.31 / -0.59 | +0.43 / -0.45 | +0.44 / -0.01 |
| 6 | -1.08 / -0.28 | -0.40 / -0.68 | +0.37 / -0.43 | +0.40 / -0.03 |
| 7 | -1.28 / -0.30 | -0.49 / -0.79 | +0.29 / -0.38 | +0.33 / -0.04 |
| shift_max_pct | 1.28 | cpu_s 368 | 0.71 | cpu_s 326 |

Met at every corner and both crossings, under the 1.6 % aim too (worst 1.28 % at ss -40 C,
band 7). The cell: a threshold shift of the row's kind moves each inverter's switching point by
the full 30 mV; with each main inverter's gate coupled to the previous output (40 fF in
parallel with 30 k) and held by 30 k at a level from a full-size replica inverter, every gate's
mean follows its own inverter's switching point, so both devices keep their overdrive and the
edges do not move (analog/ring.sp, header). With attempt 1's cell the row read 2.52 / 3.18 /
2.25 % (whole run on d814354), 2.87 / 2.83 % at the crossings: the odd part at tt and slow,
the even part at fast and ss cold (design review R33).

Temperature coefficient at 0.40 V (balance bench's nominal decks at the corner and at its temperature crossing, same process, band by band, (f_hot / f_cold - 1) / 165 C): ss (slow at 125 C on a1256b6 against ss -40 C on the worktree above) +1845 to +1511 ppm/C, bands 0 to 7; ff (ff 125 C 0.665 V on the worktree against fast at -40 C, 0.735 V, on a1256b6) +1648 to +1293 ppm/C (the regulated ring sees vctrl, not vdd); tt has no second temperature in these runs. With attempt 1's cell: +1303 to +1706 and +990 to +1381 ppm/C. The lock's own dv/dT, from the ring bench's window decks, is in the table above.

The fourth attempt (doc/notes/ring-balance.md, "Attempt 4", scratch decks and the balance and
ring benches on copies, 2026-12-23): a cross-coupled pair strong at 0.40 V (40 + 40 fins at
21 nm) sets where each stage switches, and each of its transistors sits over a series device
at a fixed gate drive, which caps the pair above that drive so that it does not pull the tuning
down at the top of the window. With the two gate levels from ideal sources (candidate 4k) the
row was met at tt / slow / fast, 1.30 / 1.24 / 1.78 %, and at ss -40 C and ff 125 C 0.665 V,
1.61 / 0.86 %; with the levels from circuits inside the ring (4s: a divider of vdd for the N
side, the P side's gates on vss) 1.48 / 1.21 / 1.80 % at band 7 in scratch decks and 0.57 % at ff
hot, but ss -40 C missed (pn -2.27 %, np without an operating point). Every point that met the
row left Kvco at 1.5 to 2.9 GHz/V between 0.45 and 0.50 V, and 4k missed range_high at slow
(3.834 GHz): the pair's strength against the main path at the crossing sets both the balance
and the top of the tuning, and no point found keeps both. Not adopted.

### Range at the corners and crossings

| case | vmid (V) | f_low (GHz) | f_high (GHz) | overlap_min (%) | step_max / min (%) | Kvco at vmid (GHz/V) | picks N 12 / 14 / 16 | window margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4298 | 1.8374 | 5.2329 | 79.3 | 5.80 / 5.36 | 7.29 to 9.07 | 1 / 1 / 4 | 15.5 |
| slow | 0.3737 | 2.1252 | 4.6680 | 33.2 | 6.46 / 6.00 | 6.45 to 8.49 | 2 / 5 / 7 | 49.4 |
| fast | 0.4688 | 1.6141 | 5.8713 | 141.8 | 5.10 / 4.56 | 7.01 to 7.46 | 1 / 1 / 1 | -39.8 |
| cold_slow (ss, -40 C) | 0.4480 | 0.9547 | 4.5695 | 183.8 | 6.70 / 6.48 | 8.57 to 10.37 | 2 / 5 / 7 | 49.4 |
| hot_fast_low (ff, 125 C, 0.665 V) | 0.3611 | 3.3412 | 5.8555 | 20.5 | 4.90 / 4.37 | 8.17 to 9.63 | 1 / 1 / 1 | -37.8 |
| rc_fast (ff, -40 C, R C +20 %) | 0.4623 | 1.2232 | 4.0384 | 99.4 | 6.25 / 5.85 | 3.18 to 3.43 | 3 / 5 / 7 | 16.9 |
| rc_slow (ss, 125 C, R C -20 %) | 0.3776 | 2.8408 | 6.4798 | 53.0 | 5.23 / 4.66 | 11.19 to 14.00 | 1 / 1 / 1 | 0.1 |

Ring bench at the three corners in the whole run on d814354 and at the four crossings on its
tree (`signoff sim signoff/mulvane.toml ring` with make crossings' --at settings, 2026-12-23),
all with attempt 1's cell. With the present delay cell (attempt 6) range_low is missed at ff,
125 C, at 0.665 V and at 0.735 V (design review R45 and R46 give band 0's frequency at 0.30 V
there at 0.665 V). The ring's positive temperature coefficient (design review R34) makes ff hot
the fastest case; ff, 125 C, 0.735 V is neither one of the three corners (fast is ff at -40 C)
nor a case of `make crossings`. With attempt 1's cell the range rows (band 0 at 0.30 V at most
3.0 GHz, band 7 at 0.50 V at least 4.0 GHz, overlap at least 5 %, steps at most 8 %) were met at
every case of the table but hot_fast_low, where band 0 ran 3.341 GHz at 0.30 V (design review
R34, R43). rc_fast keeps 1 % at the top (4.038 GHz) on band 7's flat top (Kvco 3.2 to 3.4 GHz/V
at vmid), where N = 16 locks at 0.461 V with 2.5 GHz/V (model bench at rc_fast: bandwidth 2.77
MHz, relock 508 ns, both missed at that crossing). Arithmetic: reaching 3.0 GHz at hot_fast_low
asks band 0 11.4 % slower, while band 7 at rc_fast has 0.95 % to spare: the bank's span from
band 0 to band 7 grown by 1.103, from 1.531 to 1.689 at slow's vmid, that is steps of 7.8 % at
slow (6.3 % now) and, by cold_slow's 1.037 times slow's steps, 8.1 % at cold_slow, past the
band_step row's 8 % there. Three bits can reach every range row at the three corners and every
crossing but one with steps under 8 % at the row's corners; cold_slow's steps would then sit
just over 8 %. Not refitted: the same refit belongs with the window margin's (a fourth search
trial and wider steps, "Window margin").

The model bench at the crossings: cold_slow stops in its standby leak deck (below), and at
hot_fast_low and rc_slow its fit grid (25 mV steps from vmid) asks band 1 at 0.236 V and
0.2526 V, where the ring does not run (N = 12 locks near or below the window's bottom there),
so it gives no figure at those three; rc_fast as above (cold start 2.46 us, peaking 1.49 dB,
bandwidth_n14 6.24 MHz, bandwidth_n12 4.24 MHz missed). The preset bench at cold_slow stops in
its standby leak deck: its operating point fails at ss -40 C (gmin stepping, source stepping
and the transient op all fail), which it did not with the flat vmid (met at cold_slow on
earlier runs, doc/notes/crossings.md): scratch trees of this head with ccf418c's vmid alone, and with ccf418c's filter alone, fail the same way, so each change tips a standby point that is ill-conditioned at -40 C; a pull-down on the diode pair's inner node did not mend it (doc/notes/crossings-cold-standby-op.md); not mended. The pump bench met its rows at every crossing;
the preset bench met them at hot_fast_low, rc_fast and rc_slow.

### With the wire load doubled (ring, balance and model benches)

`signoff sim signoff/mulvane.toml ring balance model --corner tt,slow,fast --at cwire=0.3e-15`
on d814354's tree (2026-12-23); tt / slow / fast:

| figure | normal wire (whole run) | wire doubled |
|---|---|---|
| range: f_low / f_high (GHz) | 1.837 / 5.233, 2.125 / 4.668, 1.614 / 5.871 | 1.705 / 5.086, 1.975 / 4.529, 1.502 / 5.720 |
| band_overlap (%), band_step (%) | 79.3, 33.2, 141.8; 5.80, 6.46, 5.10 | 78.7, 32.8, 140.3; 6.26, 6.94, 5.52 |
| window_margin (mV) | 15.5, 49.4, -39.8 | 36.9, 51.3, -23.3 |
| balance (%) | 2.52, 3.18, 2.25 | 2.49, 3.14, 2.22 |
| bandwidth N = 16 (MHz) | 7.65-13.65, 7.35-10.13, 12.07-12.10 | 7.87-14.35, 8.39-8.50, 8.34-11.33 |
| peaking (dB) | 0.92, 0.74, 0.93 | 0.90, 0.68, 1.21 |
| bandwidth N = 14 / N = 12 (MHz) | 12.19 / 18.05, 14.27 / 7.76, 20.43 / 31.64 | 15.47 / 14.49, 12.21 / 13.99, 16.55 / 26.64 |
| cold start (us), relock (ns) | 2.55 / 92, 2.93 / 92, 2.39 / 88 | 2.56 / 92, 2.41 / 100, 2.23 / 100 |
| jitter at slow (ps, model) | 3.26 | 3.17 (ring 2.73, R 1.21, regulator 1.03) |

The doubled wire slows the ring 3 to 7 %, so at tt N = 12's band-1 lock sits higher and the
window margin grows; at fast every N stays on band 1 and the margin stays negative. Every row
met with the normal wire is met with it doubled; balance, window_margin at fast and
bandwidth_n12 at fast stay missed, and bandwidth_n14 at fast (16.55 MHz) and bandwidth_n12 at tt
(14.49 MHz) come inside.

### The whole decks' operating point (R39)

The R bypass gate of the filter was the one device wired across the two nodes that every whole
deck holds by .ic (vctrl and c1), off at 0 V with 1 mOhm to its internal nodes: a pivot failure
logged as "singular matrix: check node ...nby_p#di". It now sits between nodes of its own, 10 Ohm
x rfac from vctrl and from c1 (no current in lock, no load on vctrl): in the loop bench's lock
deck and the wake bench's parked deck cut to their operating point, at tt, slow and fast, each
in six element orders, singular lines in 27 of 36 decks before and 3 of 36 after, none as
written (doc/notes/lpf-bypass-op.md). In the whole run on d814354 no log of a whole-PLL deck (loop, loop14, wake, start-up, cosim and ripple benches) holds a "singular matrix" line; the only such line left in that run is the pump bench's ramp deck at tt (node nld_lup#di of the bench's own load device, a block deck), in every bench that runs that deck. Source stepping still found the operating point of the loop14 bench's lock deck and the wake bench's second standby deck at tt. Still open: every whole deck starts gmin stepping
(its direct Newton fails even with every filter gate removed), and the wake deck's gmin stepping
fails at tt and slow, the point then found by source stepping.

### What the vmid moved in the loop (model and loop benches, whole run)

| | tt | slow | fast |
|---|---|---|---|
| vmid (V) | 0.4298 | 0.3737 | 0.4688 |
| N = 16: search's pick at vmid -25 / 0 / +25 mV | 5 / 4 / 3 | 7 / 7 / 6 | 1 / 1 / 1 |
| N = 16: bandwidth over the reachable lock points (MHz) | 7.65 to 13.65 | 7.35 to 10.13 | 12.07 to 12.10 |
| N = 14 / 12: pick at vmid, lock (V) | 1, 0.4282 / 1, 0.3745 | 5, 0.3502 / 2, 0.3627 | 1, 0.3916 / 1, 0.3603 |
| bandwidth N = 14 / N = 12 (MHz) | 12.19 / 18.05 | 14.27 / 7.76 | 20.43 / 31.64 |
| cold start N = 16 / 14 / 12 (us) | 2.554 / 2.294 / 2.814 | 2.926 / 2.694 / 2.750 | 2.390 / 2.510 / 2.606 |
| relock N = 16 / 14 / 12 (ns) | 92 / 96 / 80 | 92 / 100 / 92 | 88 / 76 / 72 |
| loop bench: band, lock vctrl (V), Kvco (GHz/V) | 4, 0.412, 8.99 | 7, 0.3541, 8.92 | 1, 0.4321, 10.15 |
| loop bench: phase error (ps), lock run (ppm), power (mW) | 10.96, +93.8, 0.983 | 11.00, +265.0, 0.774 | 7.29, +86.7, 1.245 |
| cpu_s: ring / balance / model / loop | 464 / 336 / 625 / 965 | 353 / 275 / 937 / 983 | 461 / 394 / 581 / 1462 |

With the flat vmid (whole run on c55438d) the N = 16 bandwidth spanned 7.18 to 16.69 MHz over the
corners; with vmid on the lock's slope it spans 7.35 to 13.65 MHz (1.86 : 1 against 2.32 : 1):
tt's vmid rose 18 mV and its search now picks a band one lower, locking higher on the curve,
where Kvco is lower; slow's vmid fell 8 mV (same picks, 7.18 -> 7.35 MHz at the +25 mV offset).
The N = 14 and 12 rows at fast are unchanged (every N on band 1 there). Jitter at slow (model,
an estimate): 3.26 ps, by source ring 2.75, filter R 1.31, regulator 1.14, pump 0.16, dividers
and detector 0.06 ps; the model bench on ccf418c (flat vmid) read 3.06 ps (ring 2.51, R 1.31,
regulator 1.14) on the same day: the lock point moved 1.1 mV (0.3541 -> 0.3552 V, the model's
fit grid follows vmid), the free-running ring 3.988 -> 3.999 GHz, and the ring's estimate at
1 MHz from -81.96 to -81.15 dBc/Hz; what in the estimate moves 0.8 dB for that was not found.
Row met (4 ps); the stretch row (3 ps) missed before and after.

## Modes at N = 12 and 14

The later modes (the specification's "later work"; design review R25): the model's rows at N = 14
(3.5 GHz) and N = 12 (3.0 GHz) at every corner, and the transistor loop at N = 14 at tt. Every
figure is the model's (the edge-by-edge Plant fitted at that corner by the model bench, with
the logic's RTL in Icarus for cold start and relock) unless it says schematic.

Definitions, as N = 16's rows (benches/model.py): bandwidth and peaking from a 2 ps reference
phase step on the Plant in lock, at every lock point the search can reach at that N (each band
the logic's search picks at vmid and at vmid -+ 25 mV of regulator offset, with the offset that
picks it); bw_n14_mhz and bw_n12_mhz are the least or most, whichever is nearer its limit in
ratio, and peaking the worst. Cold start: reset release, the search and the closed-loop trial at
that N, until the phase error stays within 20 ps; relock: 10 us of standby, the logic's wake,
until the same, worst over the release phases. The ring's curves are the same decks for every N
(a band at a level runs at one frequency whatever the divider does); measured again at N: the
ring's start and the buffers' recovery at N's lock point, the dividers' delay (the chain of N at
N x 250 MHz), and the regulator's wake where the lock sits nearer another of its levels.

Limits: the specification sets bandwidth (6 to 18 MHz) and peaking (2 dB) at N = 16 only; the
rows hold N = 14 and 12 to the same 6 to 18 MHz and 2 dB, since the link's receiver tracks the
forwarded clock the same way at every ratio and the filter, pump and jitter budget are N = 16's;
cold start (5 us) and relock (300 ns) are the specification's own.

Runs: `signoff sim signoff/mulvane.toml model --corner C` for C = tt, slow and fast, one corner
a core, on f7010b1 (2026-12-22), figures from each run's spec/model/C/command.log. Plot:
plots/modes_bandwidth.png (benches/plot_modes.py on those runs and cold_slow's).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bandwidth_n14 (MHz) | 6 to 18 | 17.555 (met, 0.45 under 18) | 7.985 (met, 1.99 over 6) | 19.236 (missed) |
| peaking_n14 (dB) | <= 2 | 0.837 | 0.706 | 0.691 |
| cold_start_n14 (us) | <= 5 | 2.374 | 2.598 | 2.454 |
| relock_n14 (ns) | <= 300 | 88 | 100 | 76 |
| bandwidth_n12 (MHz) | 6 to 18 | 17.200 (met, 0.80 under 18) | 7.273 (met, 1.27 over 6) | 29.789 (missed) |
| peaking_n12 (dB) | <= 2 | 0.548 | 0.749 | 0.539 |
| cold_start_n12 (us) | <= 5 | 2.738 | 2.814 | 2.542 |
| relock_n12 (ns) | <= 300 | 80 | 96 | 72 |

| figure | tt | slow | fast |
|---|---|---|---|
| N = 14: search's pick at vmid -25 / 0 / +25 mV | 4 / 2 / 1 | 5 / 5 / 4 | 1 / 1 / 1 |
| N = 14: lock point of the pick at vmid (V; vmid) | 0.4067 (0.4115) | 0.3550 (0.3818) | 0.3905 (0.4395) |
| N = 14: bandwidth least / most over the lock points (MHz) | 8.729 / 17.555 | 7.985 / 10.727 | 19.016 / 19.236 |
| N = 14: Kvco at the lock points (GHz/V) | 7.06 / 9.06 / 13.08 (bands 1, 2, 4) | 6.56 / 8.44 (bands 4, 5) | 14.18 (band 1) |
| N = 14: band the RTL's cold start ends in | 2 | 4 | 1 |
| N = 12: search's pick at vmid -25 / 0 / +25 mV | 1 / 1 / 1 | 3 / 2 / 1 | 1 / 1 / 1 |
| N = 12: lock point of the pick at vmid (V) | 0.3756 | 0.3674 | 0.3590 |
| N = 12: bandwidth least / most over the lock points (MHz) | 17.006 / 17.200 | 7.273 / 13.121 | 29.355 / 29.789 |
| N = 12: Kvco at the lock points (GHz/V) | 11.00 (band 1) | 5.15 / 6.94 / 8.70 (bands 1, 2, 3) | 17.58 (band 1) |
| N = 12: band the RTL's cold start ends in | 1 | 2 | 1 |
| dividers' delay N = 16 / 14 / 12 (ps) | 26.74 / 26.74 / 26.72 | 34.65 / 34.65 / 34.58 | 21.48 / 21.47 / 21.39 |
| cpu_s of the bench (all three N; budget 900 / 1800 / 900 s) | 447.2 | 717.3 (jitter 275.3) | 465.8 |

![Bandwidth at N = 16, 14 and 12](plots/modes_bandwidth.png)

Met at every corner: peaking, cold start and relock at both N (2.37 to 2.81 us, 72 to 100 ns).
Bandwidth is met at tt and slow and missed at fast, at both N: the search's pick at fast, band
1, counts 74 at N = 14 and 86 at N = 12, so the loop locks 49 and 80 mV below vmid, where the
ring's gain over its frequency is steep; the loop's gain (Kvco / N x Icp, which depends only on
the level of the lock point, not on N or the band) rises 1.4 and 2.3 times over N = 16's
(doc/notes/modes-bandwidth-fast.md). R25 asked whether N = 12 at fast, far below vmid, breaks a
row: the search took band 1 (its three trials then never reached band 0) and the loop locked there at 0.359 V with
cold start, relock and peaking met; the bandwidth is the row it breaks. The mend is the gain
calibration of design review R2 (a pump current code set from the gain measured around the lock
point); the pump has no code in its circuit yet, so the two rows stand missed
(signoff/pending). At N = 16 the bench printed the whole run's figures on cfc0595
(bandwidth 15.693 / 6.657 / 14.026 MHz, peaking, relock, jitter 3.199 ps) but the cold start at
tt, 2.462 us against 2.370: the Plant's curves of the bands that the search tries now hold the
points measured for N = 14 and 12. It stays inside its CPU budget with the two other N (306 /
565 / 338 s before).

With the wire load doubled (`signoff sim signoff/mulvane.toml model --corner tt,slow --at
cwire=0.3e-15 -j 2` on 3a77723, 2026-12-22; fast was not run, its rows already miss): at tt
bandwidth_n14 14.876 MHz (8.718 to 14.876), bandwidth_n12 17.069 MHz (13.836 to 17.069), peaking
0.838 / 0.621 dB, cold start 2.250 / 2.558 us, relock 88 / 84 ns; at slow bandwidth_n14
8.805 MHz, bandwidth_n12 7.644 MHz, peaking 0.664 / 0.726 dB, cold start 2.746 / 2.958 us,
relock 100 / 92 ns (N = 14 / N = 12): every row met there, the least margin bandwidth_n12 at tt,
0.93 MHz under 18. N = 16 in the same runs: 17.313 MHz at tt (as make wire2 on c625e6f), 8.168
at slow. cpu_s 443.9 / 642.9.

### The loop at N = 14 (bench loop14, tt)

benches/loop.py with MULVANE_N = 14 (the bench's two-run form, doc/loop.md, "Loop bench"), in
the band the search picks for N = 14 at tt's vmid: `signoff sim signoff/mulvane.toml loop14
--corner tt` on 2cd21ec (2026-12-22), two simulators at a time (MULVANE_LOOP_WORKERS = 2), cpu_s
1046.5, about 13 minutes of wall time. Plot: plots/lock14_tt.png (benches/plot_loop.py on that
run).

| figure | tt | row |
|---|---|---|
| vmid / band picked by the search (N = 14) | 0.4115 V / 2 | fits |
| vctrl of 3.5 GHz in the fits (2 ps) / Kvco there | 0.4062 V / 8.78 GHz/V | fits |
| settling run: first error at ref K+1 (fb lags +) | +295.8 ps | settling run |
| settling run: worst of the last ten cycles / their mean | 9.76 ps / -8.81 ps | lock_n14: <= 20 ps (schematic) |
| settling run against the model | 5.41 % | model_agreement_n14: <= 20 % |
| whole deck's frequency at the fits' vctrl (short run) | +220.6 ppm | first fb run |
| lock run: vctrl / first error / worst error | 0.40611 V / +4.04 ps / 4.19 ps | lock run (schematic) |
| lock run: mean output frequency against 14 x 250 MHz | +78.9 ppm | lock_count_n14: <= 500 ppm |
| lock run: fb_count_ok / correction_sign | 1 / +1 | fb_count_n14, correction_sign_n14 |
| lock run: power | 0.757 mW | (no row at N = 14) |
| lock run against the model | 5.49 ps | no row |

![Loop at N = 14, tt: settling run and model](plots/lock14_tt.png)

### At the crossings

The model bench once at cold_slow and rc_fast (doc/notes/crossings-model.md; on 7b6347d,
2026-12-22; cpu_s 749.8 at cold_slow). cold_slow (ss, -40 C): N = 16 locks above vmid (band 7,
0.4378 V) and meets every row (bandwidth 11.746 MHz, peaking 0.542 dB, cold start 3.202 us,
relock 88 ns, jitter 2.164 ps); N = 14 and 12 meet peaking (0.515, 1.232 dB), cold start (2.722, 2.834 us) and relock
(76, 72 ns) and miss bandwidth (18.520 and 25.201 MHz), the same cause as at fast. rc_fast (ff,
-40 C, R and C +20 %): no figure; band 7 tops out at 3.9975 GHz (0.50 V), under N = 16's
4.0 GHz, and the bench stops in its fit of the lock point.

## Whole loop (benches/loop.py)

The loop at N = 16 in the specification's two-run form (doc/loop.md, "Loop bench"; design review
R18), in the band the logic's search takes at the corner's vmid. Settling run: the IP's
detector, pump, filter, vmid and bias as transistors, the oscillator (regulator and ring) and the
dividers behavioural, fitted in the same bench at the same corner; started as the logic starts
after a wake (ring and buffers on ref edge K-4, dividers and detector on K, pump on K+2) with
the reference's edges from K+1 on 150 ps early; 320 ns at a 10 ps largest step. Lock run: every
block as transistors, started in lock (vctrl at the whole deck's own 4.0 GHz point, the
reference placed 4 ps ahead of the first fb edge of a short run of the same deck), ten
reference cycles at a 2 ps largest step. Runs: the whole run of .ci/run on cfc0595 (R at
1.975 kOhm; each figure from build/signoff/mulvane/spec/loop/CORNER/command.log). Plots:
doc/plots/lock_tt.png, lock_slow.png, lock_fast.png (settling run and model, drawn from the
whole run of .ci/run on 82e2d4a, 2026-12-24, by benches/plot_loop.py).

| figure | tt | slow | fast | run, row |
|---|---|---|---|---|
| vmid / band picked by the search | 0.4115 V / 5 | 0.3818 V / 7 | 0.4395 V / 1 | fits |
| vctrl of 4.0 GHz in the fits (2 ps) / Kvco there | 0.3935 V / 11.05 GHz/V | 0.3611 V / 8.72 GHz/V | 0.4314 V / 9.75 GHz/V | fits |
| settling run: first error at ref K+1 (fb lags +) | +276.6 ps | +272.5 ps | +297.6 ps | settling run |
| settling run: phase_err_ps, worst of the last ten cycles | 8.79 ps | 10.53 ps | 7.89 ps | lock_typical (tt), lock: <= 20 ps |
| settling run against the model: model_err_pct | 5.05 % | 1.85 % | 12.61 % | model_agreement: <= 20 % |
| whole deck's frequency at the fits' vctrl (short run) | +548 ppm | -2357 ppm | +174 ppm | first fb run |
| lock run: vctrl / first error / worst error | 0.3933 V / +3.93 ps / 4.12 ps | 0.36218 V / +4.73 ps / 4.73 ps | 0.43133 V / +4.00 ps / 4.00 ps | lock run |
| lock run: fout_err_ppm over its ten cycles | +73.5 ppm | +178.8 ppm | +81.1 ppm | lock_count: <= 500 ppm |
| lock run: fb_count_ok / correction_sign | 1 / +1 | 1 / +1 | 1 / +1 | lock run |
| lock run: power_mw | 0.749 mW | 0.592 mW | 1.033 mW | power <= 20 mW (tt) |
| lock run against the model: model_lock_err_ps | 8.52 ps | 55.91 ps | 3.52 ps | no row |
| CPU of the bench (fits and their share) | 1106 s (407 s) | 1065 s (457 s) | 1241 s (433 s) |  |

With R at 2.0 kOhm (the whole run on 5c78248) the settling runs ended at 8.69 / 10.34 / 7.92 ps
and the model agreed within 5.0 / 1.8 / 12.5 %: the trim moved them by 0.1 to 0.2 ps.

The settling runs' first errors (273 to 298 ps) are the wake's own start offset plus the 150 ps
step: with the dividers' release retimed on dclk's falling edge, the first count at these
phases comes one ring period later than before (doc/notes/wake-release-margin.md), and the
model counts it the same way. The loop now locks in the band the new pick takes (design review
R21): band 5 at tt, 7 at slow (below vmid, 8.7 GHz/V, against 0.3945 V and 6.1 GHz/V before
the refit), 1 at fast. At slow the settling run ends at 10.3 ps (17.1 ps before). A first run
of this bench on b356596 ended at 21.45 ps at slow with the model 171 % off: the fits'
oscillator table did not reach the lock point (doc/notes/loop-osc-table-reach.md; mended in the
bench). The lock runs start 4 ps late on purpose and hold the count and the frequency; at slow
the model against the lock run differs by 56 ps, which is the whole deck's -2357 ppm against
the fits (the model takes the fits' ring; the settling run and its comparison use the same
fits, so model_err_pct does not see it; doc/notes/loop-two-run.md).

## Loop with the RTL in the run (benches/cosim.py)

The whole PLL as transistors at tt, N = 16, with the control logic's RTL (rtl/mulvane_ctrl.sv,
unchanged) in ngspice's d_cosim through Icarus making every control from the deck's own
reference, fb and late flags: the wake from standby with band 5 and vctrl held, then the
relock, to reference edge 45, 30 cycles after cp_en (doc/loop.md, "The loop with the RTL in the
run"). Run: `signoff sim signoff/mulvane.toml cosim --corner tt` on b79eec9, 2026-12-22, when the
cosim was a bench of its own; it now runs inside the loop bench's run at tt (`make`), whose
cosim_* figures the rows read (the whole run's figures are in "Every row").

| figure | tt | row |
|---|---|---|
| control edges against the logic's wake (17 checks) | 0 errors | cosim_sequence: 0, met |
| first comparison (edge W + 13), fb lags + | +143.32 ps | |
| deepest undershoot (edge W + 23) | -37.94 ps | |
| lock_err_ps, worst of the last ten cycles (edges 36 to 45) | 15.57 ps | cosim_lock: <= 20 ps, met (22 % margin) |
| fb - ref at the stop / its change a cycle | -11.82 ps / +0.42 ps | |
| outp's frequency over the last ten cycles | -111 ppm | |
| the logic's locked output at the stop | 0 (26 of 64 clean cycles) | |
| CPU of the bench (fits / run) | 1425.2 s (120.7 / 1302.7) | loop bench budget 30 min |

Before (the same bench to edge 28, 2026-12-22): 38.32 ps on c59550d (cpu_s 1537.7) and
130.42 ps on 79214e9 with the pump before R23 (cpu_s 1640.7), both missed: the runs ended in
the relock, because the bridges' cut trtol doubled the running ring's steps
(doc/notes/cosim-step-cost.md, doc/notes/cosim-relock-slow.md).

## Supply ripple (benches/ripple.py)

The specification's later work: supply-induced jitter under a stated ripple. Stated here: a
10 mV peak-to-peak sinusoid on vdd, on top of the corner's supply, at any frequency from 1 to
250 MHz. Row ripple_jitter (the project's own): the output's peak-to-peak time interval error
that it causes in the closed loop, worst over the ripple frequencies, at most 2 ps at every
corner. **Missed at every corner**: 6.66 ps at tt, 4.34 at slow, 10.20 at fast
(doc/notes/ripple-jitter.md: what dominates and the mend).

Method (the bench's module text): at the lock point of the loop bench's fits, the
regulator-and-ring deck of benches/vco.py (bias, regulator, ring, both buffers under load) with
the ripple on its one supply; a transient at 10, 30, 100 and 250 MHz (5 ps step), the ripple's
frequency modulation of outp, dclk and the ring (p0 crossing n0) from their period sequences;
1 MHz quasi-static (two decks at vdd -+ 5 mV). The loop: model/loop.py's H/N with Icp, Kvco,
the regulator's pole, R, C1 and C2 measured by the bench at the corner; the output's error
X_out - H X_div, plus the fb path (the dividers' delay and the pump's offset against vdd,
sampled at 250 MHz, through H at the alias) added in magnitude. Schematic (the open-loop
paths) and model (the loop's transfer). Runs: `signoff sim signoff/mulvane.toml ripple
--corner C` on c9eb2bd, 2026-12-22 (tt, slow, fast); each figure from its command.log. Plot:
doc/plots/ripple_tie.png (benches/plot_ripple.py, the same runs). tt again on 977f1f7 (the
tone's DFT and the alias moved into model/ripple.py): every figure the same, 665.4 s of CPU.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| band / vctrl of 4.0 GHz | 5 / 0.3940 V | 7 / 0.3618 V | 1 / 0.4315 V | fits |
| Kvco / Kvring (GHz/V) | 10.87 / 10.90 | 8.06 / 8.14 | 9.60 / 9.65 | fits |
| Icp / regulator pole | 41.0 µA / 500 MHz | 31.6 µA / 184 MHz | 53.8 µA / 1227 MHz | pump ramps / tone run |
| loop bandwidth / peaking | 14.11 MHz / 0.72 dB | 9.39 MHz / 0.71 dB | 12.30 MHz / 1.05 dB | model/loop.py |
| ring frequency against vdd, static | -127.7 MHz/V | -60.3 MHz/V | -180.1 MHz/V | DC pair |
| dividers' delay / pump offset against vdd | -51.3 / +0.64 ps/V | -66.4 / -2.77 ps/V | -32.8 / +2.40 ps/V | divider chain / pump lock decks |
| vring / vdd at 1, 10, 30, 100, 250 MHz (%) | 0.08, 0.35, 0.99, 3.1, 7.1 | 0.22, 0.75, 2.1, 6.1, 10.3 | 0.07, 0.19, 0.53, 1.7, 4.2 | DC pair (1 MHz), transients |
| outp's FM at 10, 30, 100, 250 MHz (MHz/V) | 147, 207, 596, 1426 | 98, 277, 829, 1609 | 238, 233, 392, 875 | transients |
| the same through vring alone (AC run x Kvring) | 38, 109, 345, 781 | 60, 168, 475, 754 | 20, 54, 168, 406 | AC run (cross-check) |
| output TIE pp, loop open, at 1 / 10 / 30 / 100 / 250 MHz (ps) | 50.8 / 5.85 / 2.74 / 2.37 / 2.27 | 24.1 / 3.93 / 3.69 / 3.31 / 2.57 | 71.6 / 9.46 / 3.09 / 1.56 / 1.39 | transients, DC pair |
| of which the output buffer (outp less the ring, ps) | 0.07 / 0.75 / 0.73 / 0.86 / 1.08 | 0.31 / 0.69 / 0.70 / 1.36 / 1.48 | 0.19 / 0.82 / 0.58 / 0.61 / 0.73 | transients |
| \|1 - H\| at 1 / 10 / 30 / 100 / 250 MHz | 0.10 / 1.08 / 1.24 / 1.01 / 1.00 | 0.16 / 1.25 / 1.13 / 1.00 / 1.00 | 0.08 / 1.04 / 1.22 / 1.02 / 0.99 | model/loop.py |
| **output TIE pp, closed loop, at 1 / 10 / 30 / 100 / 250 MHz (ps)** | 5.41 / **6.66** / 3.41 / 2.41 / 2.78 | **4.34** / 4.30 / 4.01 / 3.32 / 3.26 | 6.49 / **10.20** / 3.67 / 1.60 / 1.74 | ripple_tie_pp_ps |
| ripple_jitter_ps (row: at most 2) | 6.66, missed | 4.34, missed | 10.20, missed | |
| CPU of the bench | 674.7 s | 607.3 s | 812.2 s | |

What sets it: from 1 to 30 MHz the ring's frequency moves with vdd without passing through
vring (static -60 to -180 MHz/V against 8 to 19 MHz/V through vring): the band bank's switches,
whose gates the decoder drives from the ring's vdd pin, and the buffers' input load on the
ring nodes (scratch decks at tt in the note); the loop's bandwidth (9 to 14 MHz) lies inside
the ripple's band, so |1 - H| is about 1 at 10 MHz. From 100 to 250 MHz the regulator's
rejection (vring/vdd 1.7 to 10 %) and the output buffer's own delay (0.6 to 1.5 ps pp) set it.
With the wire load doubled (`--at cwire=0.3e-15`, c9eb2bd, 2026-12-22): ripple_jitter_ps 5.89 /
4.50 / 8.25 at tt / slow / fast, each at 10 MHz (lock points band 5 at 0.4098 V, band 7 at
0.3743 V, band 2 at 0.4340 V; loop bandwidth 11.43 / 8.21 / 11.86 MHz); least margin -313 % at fast
(normal wire: -410 % at fast).
Time step: scratch runs at 2.5 ps moved the open-loop figures by +7 % at 30 MHz and -2 to
-5 % at 250 MHz at tt (the note). Not run: the mends of the note.

## Bias, regulator, vmid (benches/reg.py)

Regulator: NMOS-input five-transistor OTA (128-fin pair in weak inversion, 150 µA tail mirrored
1:15 from the bias), 448-fin PMOS pass device (twice the first cut's, for the width-scaled
ring), 3 pF·cfac from the pass gate to vdd (dominant pole), 50 fF·cfac on vring and 1 kΩ·rfac
from vring to ground (a fixed load that keeps the loop stable). Bias: Vgs of a 1-fin reference
device across 40 kΩ·rfac, outputs 1:1 PMOS (4 fins, L 63 nm), ib_ugb removed. vmid: two
diode-connected NMOS in series fed from vdd through 1.1 kΩ·rfac with 3 kΩ·rfac across them,
switched in by preset, reaching vmid through a 512-fin PMOS gate: 0.4298 / 0.3737 / 0.4688 V at
tt / slow / fast, on the lock's own temperature slope (section "The control window over
temperature, and the delay cell"; 0.58 vdd from a divider before d814354).

| figure | tt | slow | fast | row / budget |
|---|---|---|---|---|
| bw_mhz, vctrl to vring loaded by the running ring, worst over 0.30-0.50 V | 320.5 | 134.1 | 645.2 | ≥ 90 |
| pm_deg | 83.05 | 86.53 | 77.89 | ≥ 45 |
| noise_nv_rthz at 10 MHz | 4.16 | 5.97 | 3.14 | ≤ 7 at slow (design review R3) |
| wake_ns, en to vring within 5 mV | 13.42 | 16.3 | 9.69 | the logic waits 32 ns |
| ib_ua / ib·rfac (µA) | 10.30 / 10.30 | 8.38 / 10.05 | 13.02 / 10.41 | I ∝ 1/R |

Runs: bw and pm at tt and slow from the whole run of .ci/run on 560b5ec (README); fast from
`signoff sim signoff/mulvane.toml reg --corner fast` on 43a27e1; noise and wake from the
blocks' own reg runs on the width-scaled ring (doc/notes/reg-scale-offset.md). The vmid path's
figures are the preset bench's (Detector, charge pump and loop filter, below).

## Ring oscillator, regulator and buffer (analog/ring.sp, analog/reg.sp, analog/buf.sp)

All figures are from the schematic (transistors, ideal R and C with the corner's spread, 0.15 fF
wire load on every local net), run by the benches named; nothing here is drawn or extracted.

### ring: vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3

Four pseudo-differential stages on vring (last stage crossed), width-scaled x4 from the first
cut (design review R13). Each output: main inverter N 72 / P 96 fins, L = 21 nm, through
Ro = 1.6 kOhm x rfac, its gate coupled to the previous output by 40 fF x cfac in parallel with
30 kOhm x rfac and held by 30 kOhm x rfac at vbias, the level of a servo whose replica inverter
(72 / 96 fins) sees the same network from vring / 2 (attempt 6, design review R33); cross-coupled
pair 12 + 12 fins at L = 21 nm per stage; fixed load Cf = 0.944 fF x cfac, 0.23 fF x cfac on
p0/n0/p2/n2, which carry two buffer inputs each ("Quadrature outputs"). Band bank per output:
seven thermometer segments (segment j in while band < j) of 0.794 / 0.724 / 0.658 / 0.596 /
0.574 / 0.519 / 0.469 fF x cfac behind 3 / 3 / 3 / 3 / 2 / 2 / 2-fin NMOS switches, decoded from
band2..band0 by two-input gates on vdd (band 0 slowest, all in). The series is fitted at slow
with the wire doubled, each segment counted with its own node's wire and its switch's junctions,
for equal ratios r = 1.067 (design review R20; doc/notes/wire2-band-step.md). en = 0 holds p0 at
vss and n0 at vring (32-fin devices, the same devices held off on every other output). Why each
size: the comments in analog/ring.sp; the bank's design: doc/notes/ring-band-steps.md.

Regulator + ring + both buffers, vctrl through the filter's impedance; each band at 0.30 V, at
the corner's vmid (the vmid block's own output, .op in the bench) and at 0.50 V. Runs: the ring
bench of the whole run of .ci/run on a1256b6. The doubled-wire sweep was not rerun with this
cell (section "With the wire load doubled" holds attempt 1's).

| figure | tt | slow | fast | row / aim |
|---|---|---|---|---|
| vmid_v (vmid / vdd) | 0.4298 (0.614) | 0.3737 (0.562) | 0.4688 (0.638) | |
| f_low_ghz (b0, 0.30 V) | 1.759 | 2.147 | 1.288 | <= 3.0 (range_low) |
| f_high_ghz (b7, 0.50 V) | 5.384 | 4.719 | 6.257 | >= 4.0 (range_high) |
| overlap_min_pct | 89.9 | 30.7 | 213.1 | >= 5 (band_overlap) |
| step_max_pct / step_min_pct at vmid | 6.17 / 5.93 | 6.75 / 6.50 | 5.63 / 5.29 | <= 8 (band_step) |
| kvco_vmid_min / max (GHz/V) | 7.13 / 9.66 | 6.09 / 8.65 | 7.47 / 8.97 | |
| band_n16 / band_n14 / band_n12 (the search's pick at vmid) | 4 / 1 / 0 | 6 / 4 / 2 | 0 / 0 / 0 | |
| vring_err_max_mv | 1.11 | 2.19 | 0.79 | |
| outp_swing_min_pct | 101.3 | 100.1 | 100.8 | |
| cpu_s | 595.9 | 483.0 | 629.3 | |

f at vmid per band (GHz) and Kvco at vmid (GHz/V), normal wire:

| band | tt f | tt Kvco | slow f | slow Kvco | fast f | fast Kvco |
|---|---|---|---|---|---|---|
| 0 | 3.3248 | 7.13 | 2.7292 | 6.09 | 4.1716 | 7.47 |
| 1 | 3.5289 | 7.51 | 2.9135 | 6.45 | 4.4061 | 7.75 |
| 2 | 3.7466 | 7.90 | 3.1102 | 6.84 | 4.6544 | 8.02 |
| 3 | 3.9775 | 8.32 | 3.3201 | 7.24 | 4.9162 | 8.32 |
| 4 | 4.2229 | 8.72 | 3.5435 | 7.66 | 5.1930 | 8.53 |
| 5 | 4.4745 | 9.06 | 3.7769 | 8.01 | 5.4679 | 8.79 |
| 6 | 4.7396 | 9.39 | 4.0242 | 8.34 | 5.7598 | 8.87 |
| 7 | 5.0209 | 9.66 | 4.2857 | 8.65 | 6.0675 | 8.97 |

Kvco at vmid: the slope at vmid of the parabola through the band's three levels. The search
tries bands 4, then 4 +- 2, then +- 1, and band 0 as a fourth trial when bands 4, 2 and 1 all
reach the target (doc/logic.md, "The band search"), and picks the slowest tried band whose count
reaches the target (else the fastest tried), so the loop locks at or below the search's level,
never on the part of a curve that flattens above it (design review R21). Tuning curves: plots/ring_tuning.png (benches/plot_tuning.py from each corner's
tuning.csv, which the ring bench writes in its run folder: every point it runs; drawn from the
whole run of .ci/run on 82e2d4a, 2026-12-24).

Reach (design review R11, R25), whole run on a1256b6: N = 16 at slow takes band 6 (4.024 GHz
at vmid) and locks at 0.371 V at 125 C; at fast every N takes band 0 (4.17 GHz at vmid), N = 12
80 mV below vmid at -40 C ("Window margin"). With attempt 1's cell band 7 at slow's vmid ran
4.158 GHz and fast's band 0 3.87 GHz (whole run on d814354). The crossings (rc_fast's top band,
hot_fast_low's bottom) were run on attempt 1's cell only ("Range at the corners and crossings").

### reg: vdd vss en ib vctrl vring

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

### Balance

Attempt 6's cell: 0.23 / 0.74 / 0.89 % at tt / slow / fast (whole run on a1256b6), 1.28 / 0.71 %
at ss -40 C and ff 125 C 0.665 V; per band with its odd and even parts in section "The control
window over temperature, and the delay cell"; the attempts in doc/notes/ring-balance.md.

### buf: vdd vss en inp inn outp outn

AC-coupled (6 fF x cfac) self-biased input inverters (2/3 fins, Rf 200 kOhm x rfac), 4/6-fin
middle stage with a 1 + 1-fin cross-coupled pair, 14/17-fin output into 20 fF (12/18 before: its
strong pull-up made outp fall about 3 ps late, 51.09 % nominal duty at tt;
doc/notes/buf-duty-centre.md). A 2- or 3-fin cross-coupled pair narrowed the seeds' spread by
about 15 % but stopped the ring-top deck of the divider bench at fast, so it stays at 1 fin.

| figure (buffer bench) | tt | slow | fast | row |
|---|---|---|---|---|
| swing_pct | 100.66 | 99.83 | 100.79 | buffer_swing >= 90 |
| duty_nom_pct | 50.00 | 49.95 | 50.00 | |
| duty_min_pct / duty_max_pct, 20 seeds of 15 mV delvtrand per device (tt only) | 49.00 / 52.46 | | | 47 to 53 (stretch rows) |
| standby_na | 7.73 | 215.1 | 0.48 | buffer_standby |
| recover_ns | 2.58 | 3.58 | 1.74 | buffer_recover <= 8 |

From the buffer bench of the whole run of .ci/run on cfc0595 (with 5c78248's the same to the printed digits but fast's swing, 100.92 %). Before the driver change (the whole run on 9048ba7) the duty
over the seeds was 50.04 to 53.19 %, the stretch's 53 % missed.

### Wake (benches/wake.py)

Phase-aligned wake of the whole wake path on the top deck (design review R16) and the standby
point (R14), with div2's retimed release: the wake bench of the whole run of .ci/run on
cfc0595 (each figure from build/signoff/mulvane/spec/wake/CORNER/command.log; nominal and
mismatch seeds 11 and 12, each at its own control voltage for 4 GHz in the searched band; first
fb offset = first fb rise after the release less ref edge k+1; release margin = div2's internal
release (rstc) to the nearest rising dclk edge; sample margin = div_run at the dividers' pin to
the nearest falling dclk edge, where the synchroniser takes it).

| figure (wake bench) | tt | slow | fast | row |
|---|---|---|---|---|
| band (search at vmid), vctrl_v for 4 GHz | 5, 0.3940 | 7, 0.3621 | 1, 0.4316 | |
| first_fb_offset_ps nominal (min / max over seeds) | 122.7 (121.3 / 136.6) | 164.0 (151.3 / 164.0) | 167.9 (167.6 / 186.7) | |
| fb_offset_spread_ps | 15.3 | 12.7 | 19.1 | wake_fb_offset_spread <= 125 |
| release_margin_ps (least over seeds) | 98.4 | 89.0 | 105.2 | wake_release_margin >= 25 |
| release_margin_any_ps (to the falling edge that released it) | 23.8 | 32.4 | 18.2 | |
| sample_margin_ps (least) | 86.6 | 78.5 | 41.3 | |
| internal release after div_run (ps, nominal) | 170.3 | 204.0 | 209.7 | |
| count_errors (3 fb intervals x 3 cases) | 0 | 0 | 0 | wake_count = 0 |
| vring_release_mv (worst vring - vctrl at ring_en) | 12.5 | 13.9 | 11.6 | |
| ctrl_lag_ps (div_run pin after ref pin, edge k) | 81.6 | 82.1 | 81.2 | |
| standby_ua (extrapolated to no shunt; fit misfit) | 0.1233 (0.14 %) | 3.941 (0.03 %) | 0.0073 (0.08 %) | standby_current <= 10 |
| vctrl_leak_na (as standby_ua) | 0.497 | 0.460 | 0.935 | standby_vctrl_leak +-2 |
| droop_10us_mv | 0.048 | 0.037 | 0.114 | |

Before the retimed release (the whole run on 560b5ec, 2.5 ps step): release margin 23.3 ps at
tt (under the row), 59.7 ps at slow; first fb offset -77.4 ps at slow (-90.0 ps seed 11);
standby 3.86 µA and vctrl leakage 0.76 nA at slow (1 TOhm shunt). The offsets moved later
with the retiming, since the first counted edge now follows the falling edge after div_run
(doc/notes/wake-release-margin.md). The model and the loop take the first fb offset from their
own divider fits; the figures here are the wake bench's.

Latched wakes (part 1, regulator-and-ring deck from rest): the bench runs of this revision stopped in part 1 (doc/notes/wake-ring-release-kick.md); part 1 alone after the fix, in a scratch harness of the bench's case() on the same headers and cells: at the time of writing, bands 0 to 5 nominal woke at tt (3.73, 3.48, 3.25, 3.03, 2.82, 2.64 ns from the en pin to the 10th full-swing cycle) and at fast (3.28, 3.07, 2.89, 2.72 in gear after trap stopped, 2.54, 2.38 ns); band 6 and 7 and seed 1 (bands 0, 7) woke too (tt: band 7 and fast: bands 3 and 7 ran in gear after trap stopped; times in the report of this revision); seed 2 was still running at the time of writing. Not rerun at slow.

Start-up on the retimed div2 (`signoff sim signoff/mulvane.toml startup --corner tt --out
build/signoff/startup_tt`, this revision): vctrl 0.0010 mV from vmid at the ring's release
(row startup_preset), ring started 2.74 ns after ring_en, fb at the ring's / 16 within
0.0001 %, failed = 0 (row startup_ring), f_ring 3.618 GHz in band 4 at vmid, cpu_s 854.4.

## Quadrature outputs

outq and outqn (the specification, "Later work"): a third buf on p2/n2, which in the four-stage
differential ring lag p0/n0 by 90 degrees, into the link's 20 fF each side; added at the end of
mulvane_pll's ports. A dummy buf on p0/n0, its outputs loaded with 20 fF x cfac inside the top,
gives stage 0 the same two buffer inputs as stage 2 (output + dummy, divider + Q), so that I to Q
(stages 1 and 2) spans one loaded and one bare stage, as Q to I-bar (stages 3 and 0) does. The
added input's load is taken off the ring's fixed load: Cf 0.23 fF x cfac on p0/n0/p2/n2, 0.944 fF
x cfac on the others (the arithmetic beside the devices in analog/ring.sp). The tables below were
run at Cf 0.44 fF, which centred tt; it moved the bandwidth at fast over its row (section
"Cf where fast holds" below), and Cf is now 0.23 fF. buf_en parks all four
buffers. Every deck that builds the ring with its buffers (benches/vco.py's regulator-and-ring
deck, which the ring, balance, buffer, divider, pump, model, loop, wake and jitter benches use;
benches/reg.py; benches/divider.sp) carries the four buffers, and the top decks (wake, startup,
loop, cosim) load outq/outqn with 20 fF. The preset bench's deck holds the ring without
buffers, as before.

Buffer bench on d1fe4db, 2026-12-22, `signoff sim signoff/mulvane.toml buffer --corner C`
(phase: outq's rising crossing of vdd/2 behind outp's over the cycle's period, 12 cycles from
6 ns after the ring's en; the 20 fixed seeds of the duty rows at tt; cin: the deck of
benches/buffer.py, charge over swing of one buffer's input on a 4 GHz sine 0..0.40 V):

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| quad_b0_deg (0.30 V, band 0) | 90.010 | 89.982 | 89.982 | |
| quad_b3_deg (0.40 V, band 3) | 90.025 | 89.936 | 89.877 | |
| quad_b7_deg (0.50 V, band 7) | 90.049 | 89.995 | 89.808 | |
| quad_err_deg (worst \|error\| from 90) | 0.049 | 0.064 | 0.193 | quadrature <= 2 (met) |
| quad_mc_min_deg / quad_mc_max_deg, 20 seeds | 86.07 / 98.34 | | | |
| quad_mc_err_deg (worst seed; seeds 1 to 4: 3.93) | 8.34 | | | quadrature_mismatch <= 3 (missed) |
| cin_p_ff / cin_n_ff (calibration 1 fF reads 1.000) | 0.609 / 0.611 | 0.561 / 0.564 | 0.695 / 0.695 | |
| swing_pct | 100.74 | 99.73 | 100.81 | buffer_swing >= 90 |
| duty_nom_pct | 50.00 | 49.94 | 50.01 | |
| duty_min_pct / duty_max_pct, 20 seeds | 48.98 / 52.47 | | | 47 to 53 (stretch) |
| standby_na (worst of the four buffers) | 7.73 | 215.1 | 0.48 | buffer_standby <= 500 |
| standby_out_mv | 0.0011 | 0.052 | 0.00006 | buffer_parked <= 10 |
| recover_ns | 2.59 | 3.63 | 1.77 | buffer_recover <= 8 |
| cpu_s | 721.1 | 221.6 | 292.4 | |

![I and Q at tt, and the I/Q phase of the fixed seeds](plots/quad_tt.png)

(plots/quad_tt.png: `PYTHONPATH=. python3 benches/plot_quad.py doc/plots/quad_tt.png
RUN/spec/buffer/tt/buffer` on the tt run above.)

Under mismatch the I/Q phase misses its row: 8.34 degrees at seed 16, most of it (4.7 degrees in
that seed) from the ring's main inverters, 1 to 2 degrees from the output and Q buffers
(doc/notes/quad-mismatch.md). In the first nanoseconds after the buffers are released the
phase is skewed by their self-bias recovering from the held ring (up to 1.5 degrees at slow in
the first 5 ns; doc/notes/quad-bias-settle.md); the rows take it once settled.

The ring before (c59550d) and after (41747da; ring and decks as in d1fe4db), ring bench,
`signoff sim signoff/mulvane.toml ring --corner C`, 2026-12-22; rc_fast with `--corner fast
--at rfac=1.2 --at cfac=1.2`:

| figure | tt | slow | fast | rc_fast |
|---|---|---|---|---|
| f at vmid, bands 0..7, change | -0.006 to -0.070 % | +0.540 to +0.604 % | -0.503 to -0.633 % | -0.196 to -0.263 % |
| f_b0_vmid_ghz, before -> after | 3.1626 -> 3.1625 | 2.7325 -> 2.7472 | 3.8746 -> 3.8552 | 2.4699 -> 2.4650 |
| f_b7_vmid_ghz | 4.6544 -> 4.6511 | 4.1578 -> 4.1817 | 5.4599 -> 5.4263 | 3.7934 -> 3.7836 |
| f_low_ghz (range_low <= 3) | 1.8466 -> 1.8276 | 2.1042 -> 2.1116 | 1.6561 -> 1.6073 | 1.2390 -> 1.2161 |
| f_high_ghz (range_high >= 4) | 5.1897 -> 5.1948 | 4.5982 -> 4.6265 | 5.8658 -> 5.8395 | 4.0010 -> 4.0049 |
| overlap_min_pct (band_overlap >= 5) | 77.26 -> 79.50 | 33.16 -> 33.36 | 135.24 -> 141.89 | 95.15 -> 99.69 |
| step_max_pct / step_min_pct (band_step <= 8) | 5.863 / 5.459 -> 5.857 / 5.446 | 6.366 / 5.915 -> 6.377 / 5.886 | 5.242 / 4.706 -> 5.219 / 4.725 | 6.421 / 6.185 -> 6.409 / 6.188 |
| kvco_vmid_min / max (GHz/V) | 8.30 / 10.75 -> 8.41 / 10.92 | 6.00 / 7.77 -> 6.06 / 7.85 | 9.43 / 11.34 -> 9.60 / 11.51 | 5.65 / 7.32 -> 5.78 / 7.53 |
| band_n16 / band_n12 | 5 / 1, same | 7 / 2, same | 1 / 1, same | 7 / 4, same |
| cpu_s after | 399.4 | 372.9 | 524.5 | 537.4 |

tt holds within 0.07 % and the top band at rc_fast does not fall (4.0049 GHz, was 4.0010), but
slow runs about 0.55 % faster and fast about 0.55 % slower at vmid, over the ~0.3 % the change
aimed at: the buffer's input is device capacitance and Cf follows cfac, so no single Cf holds
all three corners (doc/notes/quad-cf-corners.md). Every ring row keeps its margin. The ring
section's table above is from before this change.

### Cf where fast holds

At Cf 0.44 fF the model bench at fast (scratch merge of 1aabc7d with the quadrature change,
2026-12-22) read bandwidth 18.081 MHz against 18: the ring 0.57 % slow at fast lost band 2's
count at vmid - 25 mV, and the search took band 3 (14.77 GHz/V). Cf is now 0.23 fF x cfac, where
fast holds (doc/notes/quad-cf-fast-pick.md). On that merge with Cf 0.23 fF (2026-12-22;
`signoff sim signoff/mulvane.toml ring` and `model --corner tt,slow,fast`), against the ring
without the quadrature buffers (c59550d):

| figure | tt | slow | fast |
|---|---|---|---|
| f at vmid, bands 0..7, change | +0.52 to +0.72 % | +1.17 to +1.54 % | -0.09 to -0.03 % |
| f_low_ghz / f_high_ghz | 1.8374 / 5.2329 | 2.1252 / 4.6680 | 1.6141 / 5.8713 |
| step_max_pct | 5.886 | 6.423 | 5.244 |
| search's pick at vmid -25 / 0 / +25 mV (N = 16) | 6 / 5 / 4 | 7 / 7 / 6 | 2 / 1 / 1 |
| bandwidth (MHz; 6 to 18) | 16.687 | 7.183 | 14.861 |
| peaking (dB) / relock (ns) / cold start (us) | 0.741 / 92 / 2.170 | 0.755 / 104 / 2.670 | 0.931 / 88 / 2.146 |
| jitter (ps, slow) | | 3.059 | |
| bandwidth_n14 / bandwidth_n12 (MHz) | 15.253 / 18.102 | 8.394 / 7.682 | 20.454 / 31.593 |
| cpu_s (model) | 525.6 | 807.2 | 513.3 |

Every N = 16 row is met. N = 12 at tt now reads 18.102 MHz, over 18 (17.200 before), with the
misses at fast: the gain calibration's (signoff/pending). The buffer bench's I/Q rows do not
depend on Cf (the four loaded outputs carry the same Cf); the other benches below were run at
Cf 0.44 fF, and the README's whole run is the one on Cf 0.23 fF. rc_fast was not rerun at 0.23 fF
(4.0049 GHz at 0.44 fF; the ring is faster there now, as at tt and slow).

The other benches whose decks carry the new buffers, at tt on d1fe4db's circuits and benches
(2026-12-22, `signoff sim signoff/mulvane.toml BENCH --corner C`, tt unless named), every row
of each met:

| bench | figures on this change (before, from the sections above) |
|---|---|
| wake (top deck, every block), tt | standby_ua 0.1439 (0.1233), vctrl_leak_na 0.503 (0.497), release_margin_ps 98.56 (98.37), fb_offset_spread_ps 15.60 (15.31), count_errors 0, latched_cases 0 of 12, f_vco_ghz 4.0007 at band 5, vctrl 0.3945 V; cpu_s 1691 |
| wake, slow | standby_ua 4.544 (3.941: the two added buffers' leakage at 125 C), vctrl_leak_na 0.447 (0.460), release_margin_ps 88.93 (88.98), fb_offset_spread_ps 14.88 (12.71), count_errors 0, latched_cases 0 of 12, f_vco_ghz 4.0003 at band 7, vctrl 0.3594 V; cpu_s 1348.9 |
| wake, fast | standby_ua 0.0087 (0.0073), vctrl_leak_na 0.962 (0.935), release_margin_ps 105.23 (105.2), fb_offset_spread_ps 12.85 (19.11), sample_margin_ps 42.82 (41.3), count_errors 0, latched_cases 0 of 12, f_vco_ghz 4.0003 at band 1, vctrl 0.4338 V; cpu_s 1686.6 |
| reg | bw_mhz 316.5 (320.5), pm_deg 83.40 (83.05), noise_nv_rthz 4.161 (4.16), wake_ns 13.80 (13.42), track_err_mv 1.133; cpu_s 756.8 |
| loop (whole PLL at N = 16, lock run) | power_mw 0.949 (0.749: the Q buffer and the dummy switching into 20 fF each side), phase_err_ps 8.443 (8.788), fout_err_ppm 86.2 (73.5), fb_count_ok 1, correction_sign 1, model_err_pct 1.48 (5.05), band 5, lock_vctrl_v 0.3938; cpu_s 1242.6 |
| divider, tt | f_ring_top_ghz 5.2034, count_errors 0, first_fb_excess_n12/14/16_ps -33.39 / -33.26 / -33.20, run_margin_ps 96.59, sample_margin_ps 67.26, headroom_pct 150; cpu_s 180.6 |
| divider, fast | f_ring_top_ghz 5.6696, count_errors 0, first_fb_excess_n12/14/16_ps -43.08 / -43.03 / -43.02, run_margin_ps 106.41, sample_margin_ps 60.11, headroom_pct 150; cpu_s 305.8 |

Not run on this change: the model, balance, jitter, pump, preset, startup, match and cosim
benches, the loop bench at slow and fast, the reg bench at slow and fast, the divider bench
at slow, and the doubled-wire sweep.

## Detector, charge pump and loop filter (analog/pfd.sp, analog/cp.sp, analog/lpf.sp)

All figures are from the schematic (transistors, ideal R and C with the corner's spread,
{cwire} on every local net), bench benches/pump.py, run by
`signoff sim signoff/mulvane.toml pump --corner CORNER` (slow and fast with
`--out build/signoff/pump_slow` / `pump_fast`). Nothing analog is drawn.

### Ports and blocks

| block | ports | what it is |
|---|---|---|
| pfd | vdd vss ref fb rstb up upb dn dnb lup ldn | two precharge flip-flops (D = 1) with keepers, AND reset through NOR + one 2x-L inverter + NAND with rstb; up/upb, dn/dnb aligned by a pass gate and a weak cross-coupled pair; lup, ldn: static master-slave flip-flops (D = up / dn) clocked by ref / fb through 8-inverter delay lines (L = 105 nm) |
| cp | vdd vss up upb dn dnb en ib vctrl | Icp = 4 ib each way, steered between vctrl and a dummy node held by a 5-transistor unity-gain buffer (NMOS pair, 10 uA tail mirrored from the same ib); the down sink, degenerated (ib through Rb = 15 kOhm into the input diode, Rdn = Rb / 4.6 under the sink), sets Icp (design review R24; doc/notes/cp-icp-mismatch.md); a replica loop (second 5-transistor amplifier, 5 uA tail) sets the up source's coarse half to the replica's down current at the present vctrl; a servo (third 5-transistor amplifier, 2.5 uA tail, its output switched onto Ct = 1 pF through transmission gates only while up and dn are both off) trims the up source's other half to the down current between pulses (the mismatch run's static offset: doc/notes/match-static-offset.md); switch gates from NAND/NOR with en; standby clamps when the bias is off; the up sources reach su through a switch that opens in standby, so the replica loop's gate and the servo's trim hold through a standby (design review R23; doc/notes/cp-wake-hold.md); 15 one-fin parks hold every other node that only off devices touch at a rail in standby (doc/notes/cp-standby-parks.md) |
| lpf | vdd vss vctrl preset vmid | R 1.975 kOhm, C1 100 pF, C2 2.5 pF (x rfac, x cfac), node c1 between R and C1; preset: two series transmission gates vctrl-vmid and one bypassing R; presetb made inside |

Key sizes (L = 21 nm unless said): up source 16 + 16 fins at L = 84 nm (the replica-set half
Nup_cs and the servo's trimmed half Nut, Ct to vdd), down sink 16 fins at L = 84 nm over Rdn =
3.26 kOhm x rfac, replica 16 / 8 (its sink over 6.52 kOhm x rfac); input diode 4 fins L = 84 nm
below Rb = 15 kOhm x rfac; up switches 12 fins, down switches 12 fins; standby switch of the up
sources 32 fins; buffer pair 8 fins L = 42 nm; replica amplifier pair 8 fins L = 42 nm; servo
pair 8 fins L = 42 nm, output transmission gates 2 + 2 fins, standby switch of tg 2 fins; Cc
1 pF (pg to vdd), dummy 0.5 pF, Ct 1 pF. Detector flip-flops 2-3 fins; output drivers 3 fins. Preset gates
256 + 256 fins each side (two in series), R bypass 192 + 192 fins, presetb inverter 8 + 8 (design
review R15; the preset bench below).

### Figures

| figure | tt | slow | fast | note |
|---|---|---|---|---|
| spur_dbc (row <= -35) | -95.4 | -103.0 | -88.7 | with the ring's Kvco measured in the bench: 11.2 / 6.1 / 15.1 GHz/V |
| ripple_uv, 250 MHz component of vctrl | 0.758 | 0.579 | 1.221 | |
| spo_ps, static phase offset | 1.27 | 1.62 | 1.19 | fb lag that zeroes the net charge |
| icp_up_ua / icp_dn_ua at 0.40 V | 40.99 / 41.07 | 31.41 / 31.61 | 53.68 / 53.83 | Icp = 4 ib, ib proportional to 1/R; before the degenerated sink 40.63 / 32.79 / 51.63 up (cfc0595) |
| icp_r_mv, Icp x R at 0.40 V | 79.1 | 72.9 | 82.9 | design review R2: 14 % from end to end (6 % before: the bias output loses more at slow, doc/notes/cp-icp-mismatch.md) |
| mismatch_pct, worst over 0.30-0.50 V | 4.41 | 12.33 | 2.44 | held ramps, the servo's trim frozen at its lock-point value: the trimmed half does not follow the window's top as the replica half does; in the loop the servo retrims between pulses |
| vctrl_top_v, held up, current still half | 0.644 | 0.598 | 0.683 | vdd - 0.06 V |
| leak_na, standby, from vctrl | 0.580 | 0.895 | 0.735 | budget 5 nA |
| droop_mv over 10 us standby | 0.057 | 0.074 | 0.090 | budget 0.5 mV |
| tau_w_ps, ref to flag clock | 149.4 | 209.1 | 110.9 | |
| reset_delay_ps, up/dn overlap in phase | 36.4 | 49.8 | 28.0 | |
| flag_errors of flag_checks | 0 of 64 | 0 of 64 | 0 of 64 | |
| wake_dv_mv, vctrl change over 4 cycles after wake | -0.122 | -0.576 | -0.021 | no stale up (R4) |
| wake_up_settle_ns / wake_dn_settle_ns | 20.1 / 12.7 | 87.6 / 33.1 | 16.2 / 8.2 | after 10 us of standby, from the bias's enable to within 5 % (R23); with the parks 164.7 / 152.9 at tt and 108.4 / 103.9 at fast |
| cpu_s | 596.6 | 572.1 | 647.4 | the wake deck (0.2 ns step) adds about 110 s |

From `signoff sim signoff/mulvane.toml pump --corner tt,slow,fast -j 2` on b76fce4 (2026-12-22;
R at 1.975 kOhm). With the loop's Icp so moved, the model bench (`signoff sim
signoff/mulvane.toml model --corner slow,tt -j 2` on d03e5f0, 2026-12-22) gave bandwidth
6.492 / 16.019 MHz (6.657 / 15.69 on cfc0595), peaking 0.807 / 0.762 dB, relock 96 / 92 ns,
cold start 2.91 / 2.374 us at slow / tt, and jitter 3.227 ps at slow (469.4 and 247.9 s of
CPU); the doubled-wire sweep and the loop bench were not run on this pump. The standby deck (leak, droop) runs on gear: trap stopped at the bias's
turn-off edge at -40 C (doc/notes/pump-standby-entry.md); so does the wake deck, at a 0.2 ns
largest step (1 ns stopped at fast at the bias's turn-on).

Mismatch (match bench, benches/match.py; `signoff sim signoff/mulvane.toml match --corner tt`
with MULVANE_WORKERS=2, on b76fce4 with the row of d03e5f0, 2026-12-22; 900.1 s of CPU): the detector and pump with
the bench's own fixed seeds 1 to 4, a 15 mV sigma threshold offset (delvtrand) on every
transistor of both (signoff's samples refuse this kit: signoff/pending mismatch_samples); the
devices that were there before keep their draws, the pump's new ones (Nus, Nsb, the
transmission gates' PMOS halves and their inverter) draw after them.

| seed | static phase offset | Icp the loop sees | from nominal | spur (25 GHz/V) | flag errors |
|---|---|---|---|---|---|
| none | - | 42.66 uA | - | - | - |
| 1 | -8.75 ps | 45.01 uA | +5.5 % | -77.3 dBc | 0 of 64 |
| 2 | -3.98 ps | 39.87 uA | -6.5 % | -91.3 dBc | 0 of 64 |
| 3 | -0.16 ps | 34.85 uA | -18.3 % | -97.0 dBc | 0 of 64 |
| 4 | +3.55 ps | 45.90 uA | +7.6 % | -84.2 dBc | 0 of 64 |

Rows: match_spo -8.75 ps (+-50 ps), match_spur -77.3 dBc (at most -35), match_flags 0 of 256,
met; match_icp_spread 18.3 % (at most 10 %), missed: seed 3's down sink draws -37 mV, and
the sink keeps ~0.2 V of degeneration at vctrl = 0.30 V (doc/notes/cp-icp-mismatch.md).
Four more attempts are in that note; the best with every pump row run, a pump without the
dm buffer (the servo a PI) and with 0.22 V of degeneration (6a1d8a1, not adopted), gave
12.6 % on the match bench at tt (41.69 uA nominal; -1.4 / -7.6 / -12.6 / +12.0 % at seeds 1 to
4) with every pump row met at tt, slow and fast; more degeneration (attempt 5, the match
bench's decks on a scratch copy) gave 11.0 % for 5 to 6 % less Icp at vctrl = 0.30 V. The row
needs ~0.40 V of Veff on the sink where ~0.28 V is left at vctrl = 0.30 V. Before the degenerated sink (09def9e, 2026-12-21) the loop's Icp was 33.4 / 22.5 / 54.8 /
47.4 uA against 40.6 uA from the held ramps (the nominal lock-run pair was not run then); the
offsets were -8.45 / -4.31 / -0.10 / +3.87 ps and the spur -77.8 dBc. Before the servo seed 3
gave -73.5 ps (the up/down mismatch overran the dummy buffer). The doubled-wire figures of
the section "With the wire load doubled" are from the pump before these changes.

The flags read "up (dn) still high tw after the ref (fb) edge". As a phase error, lup sets for
fb lagging by more than tw less the detector's delay and the overlap: ~90 ps at tt
(149 - 23 - 36), ~64 ps at fast (111 - 19 - 28). ldn is clocked by fb: with fb leading by a
little more than tw it changes shortly before the ref edge at which the logic samples it, so
the logic takes it through two flip-flops.

Plots: doc/plots/pump_icp.png (Icp against vctrl, held up and dn, three corners),
doc/plots/pump_lock.png (in lock at tt), made by
`PYTHONPATH=. python3 benches/pump_plots.py doc/plots tt=... slow=... fast=...` from the
run folders above.

### Preset path and standby leakage (preset bench)

From `signoff sim signoff/mulvane.toml preset --corner C` (benches/preset.py: bias, vmid, pump,
filter, regulator and the held ring, as they sit on vctrl at the top level): tt and slow
(`--corner tt,slow`) and fast on 3e5e399 (2026-12-22; R at 1.975 kOhm; time-out 20 minutes),
the pump with its degenerated sink and its held pg and trim. No shunt on any node since the
pump's standby parks:

| figure (preset bench) | tt | slow | fast | row |
|---|---|---|---|---|
| path_ohm | 583.8 | 827.8 | 414.0 | preset_path <= 1000 |
| vmid_ohm | 463.7 | 658.9 | 333.5 | |
| settle_ns | 372.5 | 608.8 | 218.9 | preset_settle <= 900 |
| vctrl_preset_v | 0.41149 | 0.38183 | 0.43947 | |
| inject_mv | 3.50 | 3.99 | 2.71 | |
| r_open_ohm / r_open_pct | 1975.0 / 99.9997 | 2369.9 / 99.997 | 1580.0 / 99.9997 | preset_bypass_open 99 to 101 |
| leak_na (of it the filter's gates) | 0.516 (0.513) | 0.815 (0.789) | 0.684 (0.676) | preset_leak <= 5 |
| droop_mv, 10 us | 0.051 | 0.068 | 0.084 | preset_droop <= 0.5 |
| cpu_s | 61.6 | 69.0 | 51.1 | |

At fast the settle deck ran through in its first order of lines on 3e5e399; with the pump of
26ac04a (pg and the trim parked in standby) it stopped and ran once more reordered (198.1 s of
CPU; model/spice.py, doc/notes/fast-timestep-order.md), and on cfc0595 it also needed the
0.1 ns rerun (244.5 s).

path_ohm is the small-signal resistance that charges C1 (vmid's source, both vmid gates, the
bypass in parallel with R), vmid_ohm vmid's own share; settle_ns runs from the preset pin, all
nodes at 0 V, to vctrl within 1 mV of its preset value for good; leak_na is the current out of
vctrl held at 0.40 V in standby (preset, reg_en, cp_en low), almost all of it the filter's
gates; droop_mv is vctrl's fall over 10 us of standby from 0.40 V on C1 + C2; r_open_pct the
filter's R with the gates off against its written value; inject_mv vctrl's step when preset
falls. The first cut's gates (8 + 8 fins, bypass 4 + 4) gave 5426 Ohm and 3567 ns at slow
(doc/notes/preset-path.md).

With the wire load doubled: section "With the wire load doubled, and the crossings" and the
table of every row.

## Dividers: div2 and div678

Schematic figures (transistors, ASAP7 LVT, estimated wire loads of {cwire} on every local net),
from the divider bench: `cd /work/main && signoff sim signoff/mulvane.toml divider --corner C`
(C = tt, slow, fast), which runs `benches/divider.py`. Nothing is drawn.

### div2 (analog/div2.sp): TSPC divide-by-2, asynchronous reset, retimed release

Ports: `vdd vss clk rstb q qb`. clk from the divider's buffer (outp, 0..vdd); rstb = div_run
(0 holds at once; its rise is retimed, below); q = clk/2 into div678; qb its complement (wire
load only in the top).

One Yuan-Svensson TSPC flip-flop (9 devices) whose inverting output s is its own D, its reset
(Prx, Nrx, Pry, Nrs, driven by the internal reset rstc and its complement run) and two output
inverters; in front of the reset, a reset synchroniser in the ring's clock: a static
master-slave flip-flop with D = 1, clocked on clk's falling edge through its own two 1-fin
inverters, cleared at once through NOR gates while rstb = 0, whose output run (and rstc = !run)
releases the counting flip-flop. 46 devices, 67 fins, L = 21 nm. Clocked path 2 fins (stage-1
PMOS stack 3 fins), reset, synchroniser and static devices 1 fin but the release path (slave
input NMOS, the run NOR's PMOS stack, the rstc inverter: 2 fins), q driver 3P/2N.

Reset state (static, holds with the clock stopped): x = 0, y = 1, s = 0, q = 1; the
synchroniser's master and slave at 0. rstb's rise is taken on the next falling clk edge (F);
rstc falls a few gates after F, half a clk period before the rising edge the divider counts
first (edge 1, which lowers q); q's k-th rising edge comes on clk edge 2k. A rise of rstb near
F is taken on F or one period later: a whole count either way. div678 takes rstb directly:
div2 holds its clock (q) high until after rstc falls.

### div678 (analog/div678.sp): TSPC ÷6/7/8, asynchronous reset

Ports: `vdd vss clk rstb nsel1 nsel0 fb`. clk = div2's q; nsel = 00/01/10 → ÷6/7/8 (11 → ÷8);
fb to the detector.

Four-stage Johnson counter of TSPC flip-flops q0 → q1 → q2 → q3 with one AOI22 as feedback,
d0 = !(q2·a + q3·b), a = !nsel1, b = nsel1 + nsel0; fb = !s0 (= q0) from its own inverter.
72 devices, 113 fins, L = 21 nm. Reset state q0..q3 = 1000 (the state just after fb rose), so
with div2's reset the first fb rise comes on ring edge N = 2M (M = 6, 7, 8), and every N ring
edges after it. fb duty: 3/6, 3/7, 4/8.

The three-stage ring of ÷6 has an unused pair of states (010/101, a ÷2 loop) that only a
disturbance can reach; every release of div_run resets the counter out of it.

### Figures

Release phase: the bench's rstb reaches the pins in the middle of a high half of the clock,
about three quarters of a period before a rising edge and a quarter before the falling edge at
which div2's synchroniser takes it (release_phase_ps, sample_margin_ps). In the loop the ring
runs freely against the reference, so rstb's phase is anywhere in a period; with the retimed
release the first fb rise comes at N·T + (φF − T/2) + div_delay after rstb, φF the time from
rstb to the falling edge that takes it, in (0, T]: its excess lies between div_delay − T/2 and
div_delay + T/2 (−98 to +126 ps at tt in a scratch sweep of ten phases, notes/wake-release-margin).
Whatever the phase, the counting flip-flop is freed run_lag after a falling edge and
run_margin before the rising edge it counts first.

`signoff sim signoff/mulvane.toml divider --corner C` on the retimed div2 (this revision, the
width-scaled ring; fast with `--out build/signoff/divider_fast`; cpu_s is the bench's CPU):

| figure (divider bench) | tt | slow | fast |
|---|---|---|---|
| f_ring_top_ghz (band 7, vctrl = vdd − 0.12 V) | 4.959 | 4.3556 | 5.4922 |
| f_div_max_ghz (highest step that divides right, all N) | 12.398 | 10.889 | 13.73 |
| headroom_pct (row divider_headroom ≥ 10) | 150 | 150 | 150 |
| count_errors (4 GHz, 3 count cycles of N = 16, all N) | 0 | 0 | 0 |
| first_fb_delay_n12/14/16_ps | 2966.2 / 3466.3 / 3966.4 | 2979.5 / 3479.7 / 3979.9 | 2956.6 / 3456.6 / 3956.6 |
| first_fb_excess_n12/14/16_ps (rows divider_first_edge, ±250) | −33.76 / −33.65 / −33.61 | −20.54 / −20.27 / −20.11 | −43.4 / −43.36 / −43.36 |
| release_phase_ps (rstb to the next rising edge) | 187.56 | 192.06 | 184.36 |
| sample_margin_ps (rstb to the nearest falling edge) | 67.47 | 78.55 | 60.25 |
| run_lag_ps (falling edge to rstc's fall) | 24.2 | 32.55 | 18.24 |
| run_margin_ps (rstc's fall to the nearest rising edge, least of three chains) | 95.89 | 80.96 | 105.86 |
| div_delay_n12/14/16_ps (N-th clock edge at div2's pin to fb) | 26.86 / 26.9 / 26.89 | 34.6 / 34.68 / 34.68 | 21.33 / 21.36 / 21.35 |
| fb_duty_n12/14/16_pct | 50.2 / 43.02 / 50.15 | 50.29 / 43.1 / 50.21 | 50.14 / 42.98 / 50.1 |
| idiv_ua (div2 + div678, 4 GHz in, N = 16) | 11.42 | 11.24 | 12.91 |
| cpu_s | 423.8 | 425.3 | 676.1 |

The synchroniser costs about 2.3 µA at 4 GHz (idiv 11.42 µA at tt against 9.13 µA in the rerun
below, before it, on the earlier ring).

The frequency steps are 0.9, 1.0, 1.1, 1.25, 1.5, 2.0 and 2.5 times the ring's top, 24 input
periods each. At every corner all steps divided right, so f_div_max is the last step and the
headroom figure is a lower bound set by the step list (2.5 × top), not by the dividers.

Bench conditions: the buffers' inputs are a complementary clock pair through kit INVx2 cells on
a supply at vdd − 0.12 V (the ring's swing at its top); fb drives 2 + 3 fins of gate (the
detector's clocked pair); trap, 2.5 ps largest step (1.25 ps on a numerical stop, see
notes/div-timestep.md); `rshunt = 1e10` (notes/div-op-floating-nodes.md).

Run time of the first cut's runs (wall, one core): tt 4.7 min, slow 6.4 min, fast 13 min (its 2.5 ps run
stopped at 28.1 ns and the 1.25 ps run went to its end).

Before the retimed release (div2 of 19 devices, rstb straight to the counting flip-flop): rerun
at tt after the even band bank came in (the ring as of the buffer-enable revision,
before the ring's width scaling; `signoff sim signoff/mulvane.toml divider --corner tt`, 304 s
of CPU, printed as cpu_s): f_ring_top_ghz 5.038 (was 5.1766: the top band moved with the band
bank), headroom_pct 150.00, count_errors 0, first_fb_excess_n12/14/16_ps −96.36 / −96.24 /
−96.19, release_phase_ps 125.00, div_delay_n12/14/16_ps 26.79 / 26.83 / 26.83,
fb_duty_n12/14/16_pct 50.20 / 43.02 / 50.15, idiv_ua 9.13.

Not yet measured: the dividers' noise (their share of the jitter budget, 0.8 ps with the PFD)
and the figures with doubled wire loads.

## Logic layout (flow/)

The control logic through the kit's stock OpenROAD flow (asap7, LVT cells), timed routed at
the slow and fast library corners, one corner loaded, 5 % derate early and late, extracted
parasitics (doc/flow.md). Run: `signoff sim signoff/mulvane.toml flow` on commit 2be5610,
2026-12-22, no corner; 391.5 s of CPU.

| figure | value | row |
|---|---|---|
| setup slack, slow / fast | 0.897 / 0.949 ns | slack_setup_slow, slack_setup_fast (>= 0): met |
| hold slack, slow / fast | 0.094 / 0.050 ns | slack_hold_slow, slack_hold_fast (>= 0): met |
| derate | 5 % | flow_derate (>= 5): met |
| route violations | 0 | flow_route (<= 0): met |
| cells, core, utilisation | 1534 standard cells (159 flip-flops), 342.05 um² core, die 22.7 × 22.7 um, 49.5 % | |

Clocks: ref 4000 ps on clk, fb 2000 ps on fb; the fb count's Gray crossing bounded at 1000 ps
(data path, no hold check), the reset into the fb domain at 2000 ps.

## CI budget (design review R38, R44, R54)

Each bench's CPU (its own `cpu_s`, summed over the corners it runs) in the whole run of .ci/run
on 4c8ea54 (2026-12-25 06:48 UTC, a fresh clone, empty HOME, the machine otherwise idle),
beside the whole run on b86a2cd (2026-12-25 02:11 UTC, the same benches and decks), and the
bench's budget. The budgets are the plan's guide (architecture, "Budgets"), the cosim's 1500 s
taken to 1400, 13,900 s in all; the faults' reruns have 1,500 s. On 4c8ea54 the cosim runs
inside the loop bench's run at tt (its row: the cosim's own `cpu_s`, printed by the loop bench
as cosim_cpu_s; the loop's row at tt is the loop bench's `cpu_s` less it). `runs from the
store`: the bench's sim_store_runs, decks whose run another bench (or the same one) had
simulated already (model/simcache.py). `longest wall` is the bench's slowest corner from its
start to its last line, on 4c8ea54 (the loop's and the cosim's: the loop bench at tt, which
waits for the cosim). Figures from each run's bench logs (the `cpu_s` lines .ci/times.py
prints); `change` is 4c8ea54's sum against b86a2cd's.

| bench | budget, s | b86a2cd, s (tt / slow / fast) | sum | 4c8ea54, s (tt / slow / fast) | sum | change | runs from the store | longest wall, s |
|---|---|---|---|---|---|---|---|---|
| wake | 1400 | 2145 / 2045 / 2520 | 6710 | 1831 / 1619 / 2077 | 5527 | -18 % | 0 / 3 / 0 | 1800 |
| loop | 2100 | 1836 / 1631 / 2192 | 5659 | 1560 / 1403 / 2070 | 5033 | -11 % | 5 / 4 / 4 | 3519 |
| model | 1100 | 945 / 1508 / 912 | 3365 | 772 / 1344 / 771 | 2887 | -14 % | 5 / 2 / 2 | 1675 |
| reg | 900 | 1065 / 863 / 1194 | 3122 | 1025 / 863 / 1254 | 3141 | +1 % | 0 / 0 / 0 | 1423 |
| pump | 900 | 450 / 397 / 544 | 1391 | 448 / 416 / 498 | 1362 | -2 % | 1 / 0 / 0 | 641 |
| ripple | 1000 | 1472 / 1271 / 1551 | 4294 | 1069 / 848 / 1248 | 3164 | -26 % | 5 / 5 / 6 | 1021 |
| startup | 800 | 513 / 492 / 841 | 1846 | 453 / 433 / 653 | 1539 | -17 % | 0 / 0 / 0 | 687 |
| cosim | 1400 | 3008 | 3008 | 2742 | 2742 | -9 % | 1 | 3519 |
| balance | 700 | 412 / 342 / 466 | 1220 | 374 / 328 / 420 | 1121 | -8 % | 0 / 0 / 0 | 498 |
| buffer | 700 | 860 / 213 / 268 | 1341 | 865 / 212 / 294 | 1370 | +2 % | 0 / 0 / 0 | 1086 |
| ring | 700 | 624 / 470 / 599 | 1693 | 573 / 435 / 551 | 1559 | -8 % | 0 / 0 / 0 | 697 |
| loop14 | 700 | 1931 | 1931 | 1526 | 1526 | -21 % | 7 | 1676 |
| match | 500 | 1278 | 1278 | 944 | 944 | -26 % | 0 | 791 |
| divider | 400 | 304 / 398 / 586 | 1288 | 359 / 401 / 564 | 1323 | +3 % | 0 / 0 / 0 | 584 |
| flow | 400 | 737 | 737 | 602 | 602 | -18 % | 0 | 574 |
| preset | 200 | 65 / 61 / 64 | 190 | 40 / 43 / 44 | 127 | -33 % | 2 / 2 / 2 | 57 |
| logic | 0 | 21 | 21 | 27 | 27 | +29 % | 0 | 36 |
| all | 13900 | | 39094 | | 33999 | -13 % | | |

The two runs: b86a2cd SIGNOFF OPEN, spec 6026 s, faults 1727 s, the whole .ci/run 7768 s;
4c8ea54 SIGNOFF OPEN, spec 4636 s, faults 519 s, the whole .ci/run 5174 s, against 45 minutes
(2700 s): not met (signoff/pending ci_budget). Every row's figure on 4c8ea54 equals b86a2cd's:
the decks are the same, and a deck from the store is the same run (the README's table,
regenerated from 4c8ea54's values, differs only in the line naming its run).

What changed between the two (doc/notes/ci-store-and-cosim.md):
- the cosim's run starts at the spec stage's start, inside the loop bench's run at tt (the
  row power's, among the first eight runs), not 2266 s in, behind every locked row's run; it
  ran 3519 s and no longer runs alone at the end: the stage now ends on the start-up bench at
  fast, started 3948 s in, when a slot freed;
- the store of finished runs: the search, line, pump and divider decks that the loop, cosim,
  loop14, ripple, wake and model benches share run once a corner (57 of b86a2cd's 756 decks,
  1638 s of their wall time), and a fault's copy of the project holds the store, so the model
  fault (the filter's C1) reruns only the model bench's decks that reach the filter: 300 s of
  CPU over its three corners (the whole bench before: 635.8 / 1036.4 s of CPU at tt / slow on
  82e2d4a). The faults' stage now ends on the flow fault's layout run (511 s).
The benches that neither change touches moved by -26 to +29 % between the two runs (match
-26 %, flow -18 %, startup -17 %, ring and balance -8 %, divider +3 %, buffer +2 %, reg +1 %,
logic +29 % of 27 s):
the machine's load, not the benches; so the CPU change of a bench with store runs is the
store's part and the machine's together.

What was cut, bench by bench (each note gives the decks, the runs and what was tried and not
taken): runs that no row reads moved to make targets (`make pump-all`: the pump's whole-window
ramps, standby and wake decks; `make reg-extra`: the regulator's bias, wake, .noise and vmid
decks); points found once and passed on (the loop bench's ring start and buffer recovery read
from its first fb run, not a deck of their own; the regulator's runs started at its operating
point with en high, not woken for 25 ns each; the pump's servo trim solved once; the model
bench's N = 14 and 12 with N = 16's divider delay; the wake bench's standby points started from
the first point's nodes); runs cut to what their figure reads, each shown settled (ring,
balance and divider decks of 10 cycles sized from the band below; the buffer's recovery decks
12 ns; the pump's lock runs 9 and 12 cycles; the start-up run to fb's fourth edge; the latched
wakes in two runs, the held ring at 20 ps in gear); steps and tolerances with their proofs in
`make steps` (the loop's settling run at 20 ps with xtrtol 7, the pump's and match's flag and
lock decks at 20 ps, the model's ramps at 1 ns and its tone run at 10 ps, the start-up's held
microsecond at 0.5 ns, the wake's and start-up's edge runs at chgtol 1e-16). Notes:
doc/notes/wake-cpu.md, loop-cpu.md, model-cpu.md, reg-cpu.md, ripple-cpu.md, pump-cpu.md,
startup-cpu.md, ring-cpu.md.

Tried and not taken (each in its note, with its run): larger steps or looser tolerances on the
ring decks (7.5 and 10 ps, reltol 1e-3, gear), the regulator's ring runs (chgtol 3e-16 moved the
0.50 V run 5.5 MHz; 1e-15 stops at fast), the ripple's tones in one deck (10 MHz moved 3 %), the
ISF's steps, slots and kicks (the flicker term moved 10 to 30 %), the wake's edge runs at 4 or
5 ps (the first fb offset moved 10 ps, or the run stopped), fewer decks for the wake's lock
points (the offsets move 16 ps per 1e-3 of ring frequency), and the KLU solver (it writes
'singular matrix' warnings into every whole-PLL deck's log, R39, and cut nothing at tt).

The CPU a bench reads depends on the machine's load: the same benches run one at a time on the
partly loaded machine read 0.6 of their CPU in the whole run, where eight corners run at once
(ring at tt 344.7 s on its own run, 587.2 s in the whole run; model at slow 694.6 s
and 1107.6 s). Budgets are held against the whole run's figures.

What the finished plan adds to these benches, by deck count (estimates from the decks' CPU in
the runs above): the pump's Icp at each of 16 current codes at every corner (16 short held
ramps of about 11 s: pump), the model's Icp per code and the gain count (its own pump decks at
the codes the search can pick; the count is arithmetic: model), the cell's noise sources in the
jitter estimate (the gates' kicks at slow: model), a supply step in lock (one whole-PLL lock
deck a corner: ripple or its own bench), the regulator's rejection from 10 to 250 MHz (ring runs
with a tone on vdd: reg), and the cosim started from a lock's standby (the same run length).
None of these fits under today's figures; ci_budget on signoff/pending carries each bench still
over its budget.
