# The edge-by-edge model (model/mulvane.py) and its bench (benches/model.py)

Every figure here is from the model, with parameters fitted from the schematic (transistor
block decks at the corner, ideal R and C with the corner's spread, estimated wire loads; nothing
is drawn). Each names its run.

## What the model is

One reference period at a time, from ref edge k to ref edge k+1, the Plant keeps the filter's two
capacitor voltages (v_ctrl on C2, v_c1 on C1 behind R), the regulator's output v_ring, the ring's
phase phi (a rising edge at each whole number), the divider's count and the detector's state.
Between events everything is in closed form:

    filter, current I constant:  Q = C1 v_c1 + C2 v_ctrl rises as I t;
                                 d = v_ctrl - v_c1 -> d_inf = I R C1/(C1 + C2), tau = R C1 C2/(C1 + C2)
    preset (R bypassed):         v_ctrl -> vmid + I r_preset, tau = r_preset (C1 + C2)
    regulator (one pole):        v_ring' = (v_ctrl + offset - v_ring) / tau_r,  tau_r = 1/(2 pi f_reg)
    ring:                        phi' = f_band(v_ring), linearised on sub-steps <= 0.5 ns and
                                 integrated exactly over v_ring's closed form

Events: ref edge (up rises t_pfd later), fb edge (dn rises t_pfd later), both high -> both fall
t_rst later (the detector's reset delay); lup takes up at ref + tau_w, ldn takes dn at
fb + tau_w; the divider raises fb div_delay after every N-th ring edge counted from its release;
controls change t_cq = 50 ps after ref edge k. The pump moves Icp_up(v_ctrl) while up and
Icp_dn(v_ctrl) while dn (cp_en and reg_en high: reg_en is the bias enable), else the standby
leakage i_leak out of v_ctrl. ring_en starts the ring's phase ring_start_s after the pin; the
divider sees ring edges from buf_recover_s after buf_en. reg_en rising gives v_ring the measured
wake (reg_wake_s, as one slower pole until then); reg_en low lets v_ring fall (100 ns, assumed).

The fixed interface (Plant(params, seed), cycle(ctl) -> fb, lup, ldn, phase_err_s, vctrl,
f_ring, t; attributes tref, n) is implemented as written. Additions for benches and the logic's
cases:

- `cycle(ctl, ref_shift_s=x)`: ref edge k+1 falls x from its nominal time (a ref phase jump or
  modulation: the loss-of-lock cases, and the bandwidth's phase step);
- `kick_vctrl(dv)`: both filter nodes move by dv (a disturbance);
- `Plant(params, seed)`: seed 0 is the measured ring start; seeds 1, 2, ... draw it within
  ring_start_spread_s (20 ps): the release phases the Plant offers for relock;
- `start_locked(band, n)`: every control on, v_ctrl at the lock point, fb on ref edge k;
- `band_search_pick(f_of_band, n)`: the logic's search rule (band 4, then -+2, then -+1, and
  a fourth trial, band 0, only when the third was band 1 and counted 64 or more; the pick is
  the slowest tried band counting 64 or more, so that the loop locks at or below the search's
  level; if none does, the fastest tried band). Counts are floor(64 f / (N f_ref)).

phase_err_s is fb minus the nearest ref edge of the period's last fb edge; a period with no fb
edge reports the comparison at its own ref edge k when that fb came just before it.

## Parameters (one flat JSON dict; check_params refuses a missing or out-of-range value)

| key | what | from |
|---|---|---|
| r_ohm, c1_f, c2_f | the filter's R, C1, C2 times rfac / cfac | the lpf lines of the corner's netlist |
| vmid_v, r_preset_ohm | v_ctrl in preset; the preset path's resistance into C1's node | preset bench's path .op (vmid's source, both vmid gates, the R bypass) |
| icp_v, icp_up_a, icp_dn_a | Icp against v_ctrl, 10 mV bins | pump bench's held-up and held-down ramps |
| i_leak_a | standby leakage out of v_ctrl into every block on it | preset bench's standby .op (v_ctrl held at 0.40 V) |
| tau_w_s, t_pfd_s | ref pin to the flag clock, ref pin to up | five periods of fb lagging 300 ps (pump bench deck) |
| t_rst_s | up/dn overlap in lock | four cycles of fb in phase after those five, the same deck |
| ring_curves | f against v_ring per band | regulator + ring + buffers (benches/vco.py), v_ring = v_ctrl + reg_offset |
| reg_offset_v | mean v_ring - v_ctrl of those decks | same |
| f_reg_hz, reg_wake_s | regulator -3 dB with the ring running at the lock point; wake from rest | reg bench's tone deck (shortened: 80 MHz tones, 12.5 ns window) and wake deck (its level nearest the lock point) |
| ring_start_s, buf_recover_s | ring_en pin to the settled line's first dclk edge; first edge on the line | one release deck (ring and buffers together) |
| div_delay_s | N-th clock edge at div2's pin to fb | divider bench's chain deck, N = 16 alone, 4 GHz only |
| t_cq_s, vring_off_tau_s, ring_vstop_v, ring_start_spread_s | 50 ps, 100 ns, 0.20 V, 20 ps | assumed (stated, not measured) |

Bands the bench does not measure get a curve of the nearest measured shape, scaled (a band with
one point to that point; a band with none by log f interpolated between measured bands), an
estimate the Plant records in band_source.

## The bench

`signoff sim signoff/mulvane.toml model --corner C`. The search runs the logic's rule on
vco decks at vmid and vmid -+ 25 mV (the regulator's offset under mismatch): the bands it can
pick are the reachable bands, and only they get curves (four levels of a 25 mV grid around
their 4 GHz point). Bandwidth and peaking: a 2 ps ref phase step on the plant in lock, the fb
phase's first difference is the impulse response, |H(f)| its transform; every reachable lock
point (each band with the offset that picks it); peaking_db is the worst; bw_min_mhz and
bw_max_mhz are printed and bw_mhz is the one nearer its limit in ratio (the row is 6 to 18 MHz,
a 3:1 window). coldstart_us and relock_ns come from the logic's bench (tb/run.py run_cases);
coldstart_sched_us and relock_sched_ns are the model alone under the logic's fixed timing and
rules, a cross-check. rj_ps comes from model/jitter.py at slow.

The later modes: the bench does the same at N = 14 and 12 after N = 16 (fit_mode and mode_rows
in benches/model.py): the search for that N at the same three levels, curves of the bands it can
reach around their 3.5 or 3.0 GHz points (the ring's decks are the same at every N, so a point
measured for one N serves the others), the ring's start and the dividers' delay (the chain of N
at N x 250 MHz) at N's own lock point, the regulator's wake again where the lock sits nearer
another of its levels; the pump, detector, filter, vmid, leakage and the regulator's pole as
fitted for N = 16. Figures carry the suffix _n14 or _n12 (rows bandwidth_n14, peaking_n14,
cold_start_n14, relock_n14 and the same at 12; the datasheet, "Modes at N = 12 and 14").

Costs kept down (each stated in benches/model.py; doc/notes/model-bench-time.md has the runs
each way): each ring deck counts 10 cycles, not 20 (against 20, the first 10 read 0.015 to
0.034 % low at tt), and is sized from a lower bound of its frequency from the points already
measured; the regulator's tone run uses 80 MHz tones and a 12.5 ns window; the preset path and
standby leakage are .op decks (at fast the leakage .op is solved once more with rshunt 1e12
when it fails: doc/notes/model-fast-leak-op.md); the dividers' delay comes from the N = 16
chain alone; the detector's reset delay from four in-phase cycles after its five lagging ones,
in one deck. The ring-start deck takes rshunt 1e12 at every corner (its operating point ran to
NaN at fast: doc/notes/model-fast-start-op.md). The bench prints its CPU by stage
(cpu_<stage>_s) before cpu_s.

## Results

Runs: the model bench of the whole run of .ci/run on cfc0595 (2026-12-22: the filter's R at
1.975 kOhm, design review R26; each figure from
build/signoff/mulvane/spec/model/CORNER/command.log). Lock points (each band the search can
pick, with the offset that picks it): v_ctrl at lock, Kvco there, and the model's closed-loop
-3 dB and peak at N = 16.

| corner | band, offset | v_ctrl (V) | Kvco (GHz/V) | bw (MHz) | peaking (dB) | loop.py bw / peaking |
|---|---|---|---|---|---|---|
| tt | 4, +25 mV | 0.3908 | 9.00 | 9.83 | 0.77 | 10.98 / 0.82 |
| tt | 5, 0 | 0.3941 | 11.28 | 12.72 | 0.66 | 14.50 / 0.71 |
| tt | 6, -25 mV | 0.4011 | 13.52 | 15.69 | 0.57 | 18.01 / 0.64 |
| slow | 6, +25 mV | 0.3672 | 6.36 | 6.66 | 0.79 | 7.26 / 0.82 |
| slow | 7, 0 | 0.3611 | 8.67 | 9.46 | 0.63 | 10.55 / 0.67 |
| slow | 7, -25 mV | 0.3861 | 8.67 | 9.53 | 0.63 | 10.62 / 0.67 |
| fast | 1, +25 mV | 0.4065 | 10.18 | 11.29 | 0.97 | 12.58 / 1.04 |
| fast | 1, 0 | 0.4315 | 10.18 | 11.34 | 0.96 | 12.63 / 1.03 |
| fast | 2, -25 mV | 0.4381 | 12.33 | 14.03 | 0.84 | 16.02 / 0.91 |

| row figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 9.828 / 15.693 | 6.657 / 9.526 | 11.295 / 14.026 | |
| bw_mhz (the one nearer its limit) | 15.693 | 6.657 | 14.026 | 6 to 18 |
| peaking_db (worst) | 0.773 | 0.794 | 0.966 | <= 2 |
| coldstart_us (the logic's RTL around the model) | 2.370 | 2.910 | 2.110 | <= 5 |
| relock_ns (RTL) | 92.0 | 96.0 | 88.0 | <= 300 |
| coldstart_sched_us / relock_sched_ns (model alone, fixed timing) | 2.412 / 84.0 | 2.864 / 96.0 | 2.104 / 88.0 | cross-check |
| rj_ps (slow only) | | 3.199 | | <= 4 (stretch 3) |
| cpu_s | 306.4 | 565.4 | 337.8 | budget 900 / 1800 / 900 |

The bandwidth spans 6.66 to 15.69 MHz over the corners (6.76 to 15.93 with R at 2.0 kOhm in
the whole run on 5c78248; 6.48 to 16.07 before the band bank's refit and the new pick), still
wider than the plan's 7.2 to 14.4 MHz aim: the least is slow's band 6 at +25 mV, which counts
64 at the search's level and so locks just below it on its flattening top (6.36 GHz/V); the
most is tt's band 6 at -25 mV. R went from 2.0 to 1.975 kOhm so that the doubled wire load's
17.31 MHz at tt (band 7 at -25 mV, 14.77 GHz/V) keeps 11 % of margin as this run's 6.66 MHz at
slow does (doc/notes/wire2-bandwidth-margin.md). The gain calibration that would narrow the
spread itself is not built (design review R2). rj_ps is 3.199 ps at slow (3.19 with 2.0 kOhm,
3.03 before the refit, when band 7 locked at a flatter 6.02 GHz/V; sources referred to v_ctrl:
doc/plots/phase_noise_slow.png, drawn from the whole run of .ci/run on 82e2d4a, 2026-12-24).

The tables below are the earlier runs (on dce0ac9, before the refit), kept for the parameters'
and CPU's history.

### Earlier runs


Runs: `signoff sim signoff/mulvane.toml model --corner C --out build/signoff/final_C` for C =
tt, slow and fast, side by side, on commit dce0ac9, 2026-12-21. The parameter sets in
tests/cases/plant_<corner>.json come from earlier runs (each names its run) and were not
refreshed from these.

| figure | tt | slow | fast |
|---|---|---|---|
| vmid (V) | 0.4115 | 0.3818 | 0.4395 |
| preset path (Ohm) | 584 | 828 | 414 |
| search's pick at vmid -25 / 0 / +25 mV | 7 / 6 / 5 | 7 / 7 / 7 | 4 / 3 / 2 |
| regulator offset, v_ring - v_ctrl (mV) | 1.10 | 3.53 | 0.60 |
| regulator pole at the lock point (MHz) | 505.8 | 183.9 | 1213.6 |
| regulator wake from rest (ns) | 10.06 | 13.85 | 6.65 |
| Icp up / down at the lock point (uA) | 40.63 / 40.63 | 32.79 / 32.81 | 51.85 / 51.85 |
| standby leakage out of v_ctrl (nA) | 0.518 | 0.818 | 0.683 |
| tau_w / detector delay / reset delay (ps) | 149.5 / 22.7 / 36.9 | 209.4 / 29.1 / 50.5 | 111.0 / 18.7 / 28.4 |
| divider delay / first-edge excess, N = 16 (ps) | 26.79 / -97.87 | 34.57 / -85.12 | 21.34 / -107.04 |
| ring start after ring_en / buffers' recovery | 56.1 ps / 1.93 ns | 72.5 ps / 3.20 ns | 73.3 ps / 1.45 ns |

Lock points (each band the search can pick, with the offset that picks it): v_ctrl at lock,
Kvco there (slope of the ring curve), and the model's closed-loop -3 dB and peak at N = 16.

| corner | band, offset | v_ctrl (V) | Kvco (GHz/V) | bw (MHz) | peaking (dB) | loop.py bw / peaking |
|---|---|---|---|---|---|---|
| tt | 5, +25 mV | 0.4034 | 7.76 | 8.56 | 0.84 | 9.39 / 0.89 |
| tt | 6, 0 | 0.3989 | 10.64 | 12.22 | 0.67 | 13.81 / 0.72 |
| tt | 7, -25 mV | 0.4005 | 13.52 | 16.07 | 0.56 | 18.34 / 0.64 |
| slow | 7, -25 mV | 0.4204 | 6.02 | 6.54 | 0.80 | 7.05 / 0.83 |
| slow | 7, 0 | 0.3954 | 6.02 | 6.51 | 0.80 | 7.02 / 0.83 |
| slow | 7, +25 mV | 0.3704 | 6.02 | 6.48 | 0.80 | 6.98 / 0.83 |
| fast | 2, +25 mV | 0.4290 | 7.85 | 8.77 | 1.15 | 9.50 / 1.22 |
| fast | 3, 0 | 0.4272 | 10.71 | 12.16 | 0.91 | 13.65 / 0.98 |
| fast | 4, -25 mV | 0.4308 | 13.44 | 15.74 | 0.77 | 18.19 / 0.85 |

| row figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 8.555 / 16.070 | 6.477 / 6.537 | 8.772 / 15.741 | |
| bw_mhz (the one nearer its limit) | 16.070 | 6.477 | 15.741 | 6 to 18 |
| peaking_db (worst) | 0.841 | 0.801 | 1.146 | <= 2 |
| coldstart_us (the logic's RTL around the model, run_cases) | 2.554 | 2.854 | 2.074 | <= 5 |
| relock_ns (RTL) | 84.0 | 100.0 | 80.0 | <= 300 |
| coldstart_sched_us / relock_sched_ns (model alone, fixed timing) | 2.476 / 84.0 | 2.892 / 100.0 | 2.120 / 80.0 | cross-check |
| rj_ps (slow only) | | 3.028 | | <= 4 (stretch 3) |
| cpu_s | 658.0 | 1104.9 (jitter 648.9) | 743.4 | budget 900 / 1800 / 900 |

After these runs the dividers' release was retimed on dclk's falling edge (analog/div2.sp) and
the Plant counts a release in dclk's low half from one ring edge later. In the whole run of
.ci/run on 6bd750b the same bench printed: bandwidth and peaking as above to the digit;
coldstart_us 2.410 / 2.854 / 2.114, relock_ns 88 / 112 / 88, coldstart_sched_us 2.488 / 2.892 /
2.136, relock_sched_ns 88 / 112 / 88, rj_ps 3.028 at slow, cpu_s 530.5 / 1018.1 / 620.8.

CPU by stage (s), same runs: ring decks 293.2 / 177.0 / 320.0, ring start 43.0 / 33.0 / 47.5,
pump and detector 112.1 / 125.1 / 101.3, regulator 147.8 / 61.3 / 195.9, divider 29.0 / 26.9 /
48.5, preset path 10.1 / 7.7 / 10.3, the model and the RTL cases 22.5 / 24.5 / 19.5 (tt / slow /
fast).

The bandwidth and peaking rows are met at all three corners, but not with the plan's margin: the reachable bands leave the
aim of 7.2 to 14.4 MHz at both ends. At slow the search always picks band 7, whose gain at its
4 GHz point is 6.0 GHz/V (the curve flattens near the top of band 7: 7.6, 6.0, 4.6 GHz/V over
successive 25 mV steps), so the bandwidth sits at 6.5 MHz, 8 % inside the row. At tt a
regulator offset of -25 mV moves the pick to band 7, where the gain is 13.5 GHz/V and the
bandwidth 16.1 MHz; +25 mV moves it to band 5 (7.8 GHz/V, 8.6 MHz). The spread over every
reachable point, 6.48 to 16.15 MHz, is 2.5 : 1 against the aim's 2 : 1, so no single value of
R, C1 or C2 brings every point inside 7.2 to 14.4 MHz (the geometric middle of these points,
10.2 MHz, is already that of the row): the filter's values stay (R 2.0 kOhm, C1 100 pF,
C2 2.5 pF; zeta about 1.5; R C1 = 200 ns; R later 1.975 kOhm, to centre the spread with
the wire load doubled: doc/notes/wire2-bandwidth-margin.md). With them, relock (84 / 100 ns) and cold start
(2.55 / 2.85 us) keep large margins, and the slow tail of R C1 does not dominate either.

A gain calibration would need: the gain at the lock point, measured from two counts at preset
taps on both sides of vmid (e.g. -+25 mV, 128 cycles each: at 6 GHz/V a 50 mV span gives
about 10 counts, at 13.5 GHz/V about 22, so the count tells 6, 10.7 and 13.5 GHz/V apart), and
a pump code with steps of at most sqrt(2): on the fitted sets, the model gives 10.85 MHz and
0.72 dB for tt band 7 (-25 mV) with the pump current times 0.71, and 9.66 MHz and 0.62 dB for
slow band 7 with it times 1.41 (scratch runs of benches/model.py's transfer() on
tests/cases/plant_tt.json and plant_slow.json with scaled icp_up_a and icp_dn_a). It is not built.

Jitter at slow: the bench calls model/jitter.py's estimate() at band 7, v_ctrl 0.3954 V, Kvco
6.02 GHz/V, Icp 32.8 uA, with the model's measured transfer: rj_ps 3.028 (ring 2.715, regulator
0.850, filter R 1.019, pump 0.174, dividers and detector 0.052 ps), met against 4 ps and 0.028 ps
over the stretch aim of 3 ps. At 6.5 MHz the ring's share is larger than at the plan's 10 MHz
(design review R13).

## The model against the loop arithmetic

At every lock point the model's closed-loop bandwidth lies 7 to 12.5 % below model/loop.py's
arithmetic with the detector's sampling delay exp(-s Tref/2), and 0.5 to 2.6 % above the same
arithmetic without it (tt: 8.48 to 15.74 MHz without, 9.44 to 18.45 with, 8.59 to 16.15 in the
model; slow: 6.44 to 6.50, 6.98 to 7.05, 6.48 to 6.54); peaking agrees within 0.08 dB. The model
charges the filter at each reference edge and lets the ring's phase respond at once; here it
behaves like the continuous loop without the delay. The transistor loop (the loop bench's
model_err_pct) is the judge between them; the model bench prints both (loop_bw_*,
loop_nodelay_*). Test: tests/test_mulvane.py holds the model's step transfer to the arithmetic
without the delay within 15 % and 0.3 dB, and fails on half the pump current.

## Fault

tests/faults/model_c1_value.patch writes the filter's C1 as 10p instead of 100p (a dropped
zero). The bench reads the filter's values from the netlist, so the slip reaches the model:
on the tt set (tests/cases/plant_tt.json) with the patched netlist's filter values, the
bench's transfer() gives peaking 5.03 / 5.53 / 6.32 dB and bandwidth 18.15 / 15.14 / 12.05 MHz at
bands 7 / 6 / 5 (against 0.56 / 0.67 / 0.84 dB and 16.15 / 12.29 / 8.59 MHz clean, the clean
figures equal to the run's): the peaking row (<= 2 dB) fails at tt. The fault entry is
fault_circuit_model, fails = "spec:peaking". The whole bench on a patched copy (a clone of commit dce0ac9 under /tmp,
the patch applied, `signoff sim signoff/mulvane.toml model --corner tt`) printed peaking_db =
6.290 and bw_mhz = 18.094 (peaking 6.290 / 5.508 / 4.997 dB at bands 5 / 6 / 7; clean run on
the same commit: 0.841 and 16.070), relock 136 ns and cold start 2.078 us, cpu_s 625.1; signoff
reported the rows peaking and bandwidth missed at tt. At slow and fast, patched copies of
commit ab76869 (`signoff sim ... model --corner slow`, then fast) printed peaking_db 6.245 and
7.459 (bandwidth 8.76 and 20.95 MHz), the bench running through at both (cpu_s 631 at fast), so
the fault is caught at every corner, and it now runs in every sign-off run (no longer at a
release only).

Plot: doc/plots/model_loop.png (generated by `PYTHONPATH=. python3 benches/plot_model.py
doc/plots/model_loop.png tt=tests/cases/plant_tt.json slow=tests/cases/plant_slow.json ...`):
|H| at every reachable lock point, and the phase error of a cold start under the fixed timing
(the search's windows wrap it; from the closed-loop trial on it is the loop's).
