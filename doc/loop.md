# Loop sizing, from the measured oscillator gain

The filter is sized on the closed-loop -3 dB bandwidth and peaking (design review R1), from
figures measured at the typical corner; the arithmetic is model/loop.py (continuous-time
charge-pump PLL, type II, third order, with the regulator's pole and the detector's sampling
delay e^(-s·Tref/2); tests/test_loop.py holds it to the second-order formulas). This is
arithmetic on measured figures, not the model bench: the rows bandwidth and peaking wait for
the edge-by-edge model (signoff/pending).

## Measured inputs (tt: tt, 0.7 V, 25 °C)

| quantity | value | run |
|---|---|---|
| Kvco at the lock point (band 6, vctrl 0.409 V, 4.0 GHz) | 9.44 GHz/V | loop bench preset, `signoff sim signoff/mulvane.toml loop --corner tt` (secant of two points in band 6) |
| Kvco over bands at 0.40 V, tt | 5.46 to 18.07 GHz/V | ring bench, `signoff sim signoff/mulvane.toml ring --corner tt` (doc/datasheet.md, Ring) |
| Icp (up / down at 0.40 V) | 40.64 / 40.65 µA | pump bench, `signoff sim signoff/mulvane.toml pump --corner tt` (doc/datasheet.md, Detector, charge pump and loop filter) |
| regulator -3 dB bandwidth (worst over the window) | 420 MHz | reg bench, `signoff sim signoff/mulvane.toml reg --corner tt` |
| N, fref | 16, 250 MHz | |

## Arithmetic

    ωn = sqrt(Icp·Kvco / (N·(C1 + C2)))
       = sqrt(40.64 µA · 2π·9.44 GHz/V / (16 · 102.5 pF))  →  fn = 2.43 MHz
    ζ  = R·C1·ωn / 2;  ζ = 1.5  →  R = 2·1.5 / (C1·ωn) = 1.96 kΩ  →  R = 2.0 kΩ (ζ = 1.53)
    C2 = C1/40 = 2.5 pF:  filter zero 1/(2π·R·C1) = 0.80 MHz,  third pole 1/(2π·R·C1·C2/(C1+C2)) = 32.6 MHz

C1 = 100 pF and Icp = 40 µA are the plan's (design review R3: a large Icp and a small R for the
resistor's noise). The bias is resistor-referenced, so Icp·R stays flat over the ±20 % spread
(design review R2): the pump bench's icp_r_mv was 59.5 / 57.7 / 60.5 mV at tt / slow / fast
with the first-cut R = 1.5 kΩ (Icp 40.6 / 32.8 / 51.7 µA).

| with R = 2.0 kΩ, C1 = 100 pF, C2 = 2.5 pF, Icp = 40.64 µA, Kvco 9.44 GHz/V | -3 dB bandwidth | peaking | phase margin |
|---|---|---|---|
| second order with C2 | 10.26 MHz | 0.72 dB | 71.2° |
| + regulator pole at 420 MHz | 10.50 MHz | 0.73 dB | 70.2° |
| + detector sampling delay | 11.96 MHz | 0.78 dB | 64.9° |

At the lock point the loop sits in the middle of the 6 to 18 MHz row with 1.2 dB of peaking to
spare. R is now 1.975 kOhm (2.0 less 1.25 %): with the wire load doubled the -25 mV regulator
offset at tt takes band 7 and 17.57 MHz, 7.2 % of margin, while the normal slow corner sits at
6.76 MHz; the trim centres that spread in the row (doc/notes/wire2-bandwidth-margin.md). The
arithmetic above is the first sizing's. Over the bands at tt the measured Kvco runs 5.46 to 18.07 GHz/V, which with one pump
current spans 6.3 to 24.9 MHz (same arithmetic): the top bands would exceed 18 MHz, so the pump
current needs a per-band trim (design review R2: the measured Kvco moves more than ±30 %). That
trim comes with the model bench, which judges bandwidth and peaking for every band at every
corner; until then the rows stay pending.

The first transistor loop runs used R = 1.5 kΩ (ζ = 1.15, 8.4 MHz, 1.18 dB by the same
arithmetic); the loop bench's figures in doc/datasheet.md name the value they ran with.

## Loop bench (benches/loop.py): the two-run form, and what it prints

A whole transistor deck that settles a phase step takes about 50 minutes of CPU a corner
(doc/notes/loop-two-run.md), over the 30-minute budget, so the bench uses the specification's
two-run form; each figure names its run. At N = 16, in the band the logic's own search takes:

1. Fits at the corner (regulator + ring + buffer decks of benches/vco.py): vmid from a .op of
   its block with preset high; the band by model.mulvane.band_search_pick over the ring's
   frequency at vmid in the trial bands only (three decks at vco.freq's 5 ps step, four when
   bands 4, 2 and 1 all count 64 or more and band 0 is tried, as the model bench takes
   them); then two decks 10 mV apart at the lock run's 2 ps step near 4.0 GHz in that band, and the control voltage of 4.0 GHz on the line through them (a
   third deck when it falls more than 5 mV outside; the behavioural oscillator's table is carried along its end segments to 20 mV either side of the start: doc/notes/loop-osc-table-reach.md). The step matters: 5 ps puts the ring
   0.17 % slower than 2 ps (doc/notes/loop-start-frequency.md).
2. The model's parameters from the same bench: the band's points, the ring's start and the
   buffers' recovery (read from the dclk of the lock run's short first-edge run, step 4, as the
   model bench's fit_start reads its own deck at 2 ps), the pump and detector, the
   regulator's pole, the dividers' delay, the filter from the netlist.
3. Settling run: the IP's detector, pump, filter, vmid and bias as transistors; the oscillator
   and the dividers behavioural: vctrl through the regulator's measured pole into an XSPICE
   d_osc at f(vctrl)/16 from the band's fitted points, its phase placed so that its rising
   edges are the fb edges that the dividers make (the first ring edge after their release,
   fb on the 16th), fb the dividers' measured delay later. Started as the logic starts after
   a wake: vctrl and C1 at the 4.0 GHz point by .ic, the ring released on reference edge 0
   (K-4), the dividers and detector on edge K = 4, the pump on K+2, every control's source
   edge 50 ps after the reference pin's rising crossing through two kit INVx1 cells, and the
   reference's edges from K+1 on 150 ps early (a step of its phase). 320 ns at a 20 ps
   largest step with ngspice's own truncation tolerance (xtrtol = 7; doc/notes/loop-cpu.md,
   whose proof `MULVANE_STEPS=1` reruns).
4. Lock run, beside the settling run: every block of analog/mulvane_pll.sp as transistors,
   vctrl where the whole deck runs at 4.0 GHz (the fits' point moved along the line's slope by
   the whole deck's own frequency, measured in the short run below: its dividers, pump and
   bias load the ring unlike the fits' deck), the ring and buffers released on edge 0, the dividers and
   detector on edge 1, the pump on edge 3, and the reference's edges from edge 2 on where the
   first fb edge falls in a short run of the same deck, less 4 ps, so that fb starts 4 ps late
   and the correction shows its sign (so it starts in lock:
   before its first fb edge nothing in the deck depends on the reference's phase but the
   detector, and the pump is off).
   Ten reference cycles after the first comparison, at a 2 ps largest step.

Figures: from the settling run, phase_err_ps = max |fb - ref| over its last ten reference
edges (rows lock_typical and lock), first_err_ps, and

    model_err_pct = 100 · max over j of |e_model(j) - e_run(j)| / 150 ps,

where e(j) = t_fb - t_ref at reference edge K+j, each reference edge paired with its nearest fb
edge (model.measure.phase_errors, for both), j = 1 up to the run's last reference edge whose fb
edge lies in the run, and the model (model/mulvane.py Plant, the parameters of step 2) is
driven through the same sequence: 8 cycles with only reg_en high, then the controls on the same
edges, ref_shift_s = -150 ps on every edge from K+1 (row model_agreement). From the lock run:
fout_err_ppm from outp's rising edges over its ten cycles (row lock_count); fb_count_ok (one fb
and 16 outp edges in each of them); correction_sign (+1 when C1's charge per cycle moves with
the error: fb late, charge up); power_mw = mean of vdd·I(vdd) over them (the bench's drivers on
their own supply; buffer and its 20 fF loads in; row power); lock_first_err_ps, lock_err_ps,
and model_lock_err_ps, the model against the lock run (no row).

## The loop with the RTL in the run (benches/cosim.py)

The loop bench's lock run drives the logic's controls from sources placed where doc/logic.md
puts their edges. The cosim bench puts the logic itself in the run: rtl/mulvane_ctrl.sv,
unchanged, in ngspice's d_cosim through Icarus (simulation="ivlng"), inside a wrapper of the
bench (benches/cosim_top.sv), with every analog block of analog/mulvane_pll.sp as transistors,
at tt, N = 16, at the loop bench's 2 ps largest step and options, with ngspice's default
truncation tolerance set back (xtrtol = 7: ngspice cuts trtol to 1 when XSPICE bridges are
in a deck, which doubled the running steps; doc/notes/cosim-step-cost.md).

- In: the deck's reference pin (after its two plain INVx2), fb, lup and ldn, each through an
  adc_bridge at vdd/2 with 10 fs delays (XSPICE's default is 1 ns). The logic's clock is the
  deck's reference as the adc_bridge sees it: up to one time step (2 ps) after the pin's
  crossing.
- Out: the 12 controls through dac_bridges (20 ps edges) whose outputs are the source nodes of
  drive.py's two kit INVx1 a control, so every pin sees the edge and source impedance that the
  loop bench's sources give it (the drivers stay as benches/drive.py makes them; only the source
  is the logic). d_cosim's output delay is 50 ps, the loop bench's CTL_LAG: the pins cross 72.0
  to 76.2 ps after the reference pin (the bench's run on 337e9a6, tt, 2026-12-22), the same
  source edge and drivers as the loop bench's. The status outputs and the logic's synchronised
  flags come out as probes.
- One input vector and one output vector, declared ascending in the wrapper ([0:3], [0:19]): the
  Icarus shim counts a vector's bits from its most significant end, so d_cosim's node k is bit
  [k]; tests/test_cosim.py checks the order on a run with ideal sources.
- The start, the wake from standby with codes held: the wrapper runs the logic's own cold start
  before the deck's first reference edge (1 ns), on a clock of its own (0.8 ps a period) and a
  stand-in fb, with the band override at the band that the loop bench's search picks at the
  corner and standby requested from the start; the logic closes the loop, takes the standby and
  parks (parked at 0.332 ns in the run on 337e9a6). The deck sees the parked values meanwhile
  (every enable 0, band and nsel held), and the wrapper's ready bit says the logic's own outputs
  matched them when it let go. vctrl and C1 start at the fits' 4.0 GHz point (.ic), as standby
  holds them. Standby is cleared by a register write on the deck's reference edge 0; from then
  on every control edge is the logic's: reg_en at W = 1, ring and buffers at W + 8, dividers and
  detector at W + 12, pump at W + 14, and the relock with the detector's late flags in the lock
  detector.
- The run stops after reference edge 45 (W + 44, 30 cycles after cp_en), set by the CPU
  budget: about 14 ms of CPU a step, 2018 steps every 4 ns with the ring held (the 2 ps
  largest step) and about 2230 once it runs (doc/notes/cosim-step-cost.md). The row's ten
  edges are edges 36 to 45.

Figures (`signoff sim signoff/mulvane.toml cosim --corner tt`): band, vctrl_v, kvco_ghz_v
(fits), ready, first_err_ps (ref edge W + 13), lock_err_ps and lock_mean_ps (the last ten
compared edges; row cosim_lock), last_err_ps and err_slope_ps, fout_err_ppm, fb_count_ok, locked
(the logic's output at the stop), rtl_flagged_last10 and rtl_clean_cycles (the logic's
synchronised flags, cycles with the pump on), ctl_checks and ctl_errors (each enable rises once,
in the cycle that doc/logic.md gives, and never falls; codes and preset held from edge 0; ready,
parked cleared on W, no lol, cal_fail or ring_dead; row cosim_sequence), cpu_s.

Runs (each `signoff sim signoff/mulvane.toml cosim --corner tt`, 2026-12-22):

| figure | b79eec9 (xtrtol, stop after edge 45) | c59550d (stop after edge 28) | 79214e9 (edge 28, pump before R23) | 337e9a6 (edge 34) | row |
|---|---|---|---|---|---|
| band / vctrl held / Kvco (fits) | 5 / 0.3935 V / 11.05 GHz/V | the same | the same | the same | |
| ready / locked at the stop | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | |
| first_err_ps (edge W + 13) | +143.32 | +143.58 | +143.65 | +143.65 | |
| lock_err_ps / lock_mean_ps | 15.57 / -13.35 | 38.32 / -28.03 | 130.42 / +47.34 | 61.65 / -33.91 | cosim_lock: <= 20 ps; met on b79eec9 |
| last_err_ps / err_slope_ps | -11.82 / +0.42 | -29.06 / +3.90 | -27.14 / -17.51 | -61.65 / -8.08 | |
| fout_err_ppm / fb_count_ok | -111 / 1 | +1628 / 1 | +4131 / 0 | +2300 / 1 | |
| rtl_flagged_last10 / rtl_clean_cycles | 0 / 26 | 1 / 9 | 6 / 4 | 0 / 10 | |
| ctl_checks / ctl_errors | 17 / 0 | 17 / 0 | 17 / 0 | 17 / 3 (0 with 3cf12b3's checks) | cosim_sequence: 0, met |
| CPU: fits / run / bench | 120.7 / 1302.7 / 1425.2 s | 113.7 / 1421.6 / 1537.7 s | 118.2 / 1520.7 / 1640.7 s | 105.0 / 1948.1 / 2056.7 s (over budget) | |

With the KLU solver in the loop bench's options (on 17cd842; taken out again, doc/notes/loop-cpu.md)
the bench's run on 17cd842 (tt, one simulator at a time) took 111.4 s of fits and 1275.5 s for the run, 1388.7 s
in all: lock_err_ps 10.95 (cosim_lock), ctl_errors 0, first_err_ps +180.16, fout_err_ppm -86.9.

Two scratch runs of the same bench with xtrtol (d5481e3 with the stop moved): after edge 42,
lock_err_ps 18.38 (edge 33), cpu_s 1429.4; after edge 50, 13.00 ps (edge 41), cpu_s 1648.4.
The errors at the edges that the runs share agree within 0.5 ps with the run on c59550d, so
xtrtol changed the cost, not the relock.

The sequence is the logic's own and as doc/logic.md gives it: every enable on its edge, the pins
72.0 to 76.2 ps after the reference pin (the run on 337e9a6), the codes held, no loss of lock,
and the logic's synchronised lup set in the first cycles with the pump on while fb was late.
With the held pump (since c59550d) the relock is fast and undershoots (the run on b79eec9):
143.3 ps at the first comparison, 141.3 at cp_en (W + 14), then 117.0, 76.6, 37.3, 6.3 and
-14.6 ps, the deepest -37.9 ps at edge 24 (W + 23), and back through R C1 to -19.9 ps at edge
32, -15.6 at 36 and -11.8 at 45, 0.4 ps a cycle at the end. The row's ten edges (36 to 45)
hold -15.6 to -11.8 ps: met, 22 % of margin. The tail is C1's excess draining through R C1
(197.5 ns); part of it may come from the held vctrl, which runs the ring about 500 ppm fast
before cp_en (the fits' deck's point, not the whole deck's; doc/notes/cosim-relock-slow.md).
The logic's locked output stays 0: its detector had counted 26 clean cycles at the stop, of
the 64 it needs.

![The cosim run at tt](plots/cosim_tt.png)

doc/plots/cosim_tt.png is generated by `python3 benches/plot_cosim.py OUT.png RUN_DIR TITLE`
from the run on b79eec9. The cosim now runs inside the loop bench's run at tt (its folder
cosim_bench/ there is RUN_DIR), started with the loop bench's own decks so that its single
long run does not start behind every other bench's and set the sign-off run's end; its
figures are the loop bench's cosim_* (rows cosim_lock and cosim_sequence).
