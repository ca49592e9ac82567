# loop, loop14 and cosim benches: CPU, and what was cut

What was seen: the loop bench took 1338 / 1118 / 1438 s of CPU at tt / slow / fast in the whole
run on a1256b6 (loop14 1079 s, cosim 1602 to 1640 s), against budgets of 2100 s over the three
corners, 700 s and 1500 s. The bench's run on 2a87193 at tt (`signoff sim signoff/mulvane.toml
loop --corner tt`, two workers) took 1198.7 s: fits 501.3 s, of which the first fb run (the lock
deck to 16.7 ns) about 120 s and the model bench's fit_start deck 35.6 s (12 ns of the vco deck
at 2 ps); the settling run 65697 time points for its 320 ns; the lock run about 350 s.
Every deck's own CPU below is ngspice's, from os.wait4 on each run (a profiling hook outside
the tree); the machine ran at a load of 7 to 10 on 8 cores through these runs, which moved the
same deck's CPU by up to 20 % between runs (f_v430_b4: 14.8 s in the run of 17cd842 less KLU, 17.6 s in
the run on 17cd842).

Causes and fixes:

1. The settling run's steps. Its deck holds XSPICE parts (the behavioural oscillator and
   divider), so ngspice cut its truncation tolerance to 1, as in the cosim deck
   (cosim-step-cost.md), and the largest step was 10 ps. Now `set xtrtol=7` and a 20 ps
   largest step: 29802 points instead of 65697, 112.4 s of CPU at tt against 151.4 s at
   10 ps with xtrtol alone (scratch reruns of the bench's deck, signoff's tt header). The
   proof (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml loop --corner tt`, 17cd842):
   the settling deck 120 ns long at 20 ps / trtol 7 and at 10 ps / trtol 1, 42.4 s and 100.0 s
   of CPU; first error 302.813 / 302.869 ps, the last ten edges' worst 26.114 / 26.031 ps,
   largest difference at any compared edge 0.130 ps; the whole proof 366.6 s of CPU. A 40 ps
   step (89.0 s) moved edges by up to 0.53 ps and phase_err_ps by +0.13 ps: not taken.
   The stop stays 320 ns: the error still drains 0.2 ps a cycle at the end (-8.4 ps at 308 ns,
   -8.0 ps at 316 ns at tt), so an earlier stop would raise the row's figure.
2. The ring's start, found twice. The model's ring_start_s and buf_recover_s came from the
   model bench's fit_start (vco deck at v0, 2 ps, 12 ns) while the first fb run released the
   same ring and buffers at the same v0 and step in the whole deck. The first fb run now
   writes dclk and start_from_edges reads it: 74.15 / 1700.8 ps against fit_start's 74.68 /
   1701.5 ps at tt (the whole deck's div2 against the vco deck's 2 fF stand-in). One deck less
   a corner (35.6 s at tt).
3. The solver. The transistor decks (lock, first fb, settling, cosim) take `.option klu`: on
   the first fb deck at tt, run side by side with the default Sparse solver, 121.0 against
   138.1 s of CPU (factor and solve 8.1 against 18.3 s of ngspice's own count); outp 88.50
   against 88.70 ppm below 4 GHz over the 8 ns window, the first fb edge 0.09 ps apart. KLU is
   not used for .noise here (known-here.md). Taken out again: with KLU every whole-PLL deck's
   log holds 'singular matrix' warnings (lock, first fb, settling and cosim logs of the runs
   below; none in the lock log of 2a87193's run), which design review R39 holds a fault, and
   the bench at tt took 913.3 s with it against 820.6 s without: the decks run Sparse.
4. Kept: the 8 ns frequency window of the first fb run. A 4 ns window (one fb period, stop
   4 ns earlier) read 10.8 ppm above the 8 ns one with Sparse and 1.0 ppm with KLU: the edge
   interpolation's noise is about 0.1 ps an edge, 25 ppm over 4 ns, so the window stays 8 ns.
   Kept also: the lock run (ten cycles, every block as transistors, 2 ps), the fits' decks
   and steps, the pump, regulator and divider fits.

Runs (each `signoff sim signoff/mulvane.toml BENCH --corner C`, MULVANE_LOOP_WORKERS as given):

| bench, corner | commit | workers | cpu_s | fits_cpu_s | settling run | first fb run | lock run |
|---|---|---|---|---|---|---|---|
| loop tt | 2a87193 | 2 | 1198.7 | 501.3 | | | |
| loop tt | 17cd842 less KLU | 2 | 820.6 | 358.5 | 110.8 | 131.2 | 351.0 |
| loop tt | 17cd842 | 2 | 913.3 | 345.0 | 122.5 | 108.5 | 445.5 |
| loop fast | 17cd842 | 2 | 985.3 | 446.0 | 128.1 | 160.1 | 410.9 |
| loop slow | 17cd842 | 2 | 855.2 | 356.7 | 117.3 | 121.9 | 380.8 |
| loop14 tt | 17cd842 | 1 | 919.8 | (776.5, the lock run in) | 143.0 | 125.1 | 399.9 |
| cosim tt | 17cd842 | 1 | 1388.7 | 111.4 | | | 1275.4 (the cosim run) |

The figures of the rows against the whole run on a1256b6 (README.md), 17cd842:
lock / lock_typical 9.814 ps at tt (9.737), 13.472 at slow (13.38), 8.766 at fast (8.776);
lock_count 91.53 / 141.08 / 92.12 ppm (97.38 / 140.9 / 96.35); model_agreement 2.300 /
6.034 / 6.771 % (2.306 / 6.013 / 6.569); power 0.988 mW at tt (0.988); lock_n14 13.16 ps
(13.15), lock_count_n14 97.09 ppm (101.4), fb_count_n14 1, correction_sign_n14 1,
model_agreement_n14 3.749 % (3.758); cosim_lock 10.95 ps (10.99), cosim_sequence 0. Every move
is under 2 % of its limit: the settling run's step and trtol move phase_err_ps by +0.07 ps at
tt; KLU's rounding moves the lock run's count by up to 6 ppm. Of the figures with no row,
model_lock_err_ps (the model against the lock run) went from 0.66 to 1.16 ps at tt with the
ring's start read from the whole deck (0.5 ps earlier than fit_start's); slow 4.24 and fast
10.30 ps had no run before to compare.
The loop bench sums to 2753.8 s over the three corners on 17cd842 (3894 s on a1256b6), over its
2100 s; loop14 919.8 s against 700 s; cosim 1388.7 s, under its 1500 s.
Not taken here, and left for the budget: the lock run is 350 to 450 s a corner (ten cycles,
every block as transistors, 2 ps) and the first fb run 110 to 160 s, over half of what is left.

## Second cut (CI run over its limit): per-deck CPU, and what the lock runs leave

What was seen: in the whole run on 10ffef7 (eight benches at once) the loop bench took
1820.4 / 1539.1 / 2018.2 s of CPU at tt / slow / fast and loop14 1725.1 s at tt, against
2100 s for the three corners and 700 s. Per deck, the bench on 0c4a69a at tt (`signoff sim
signoff/mulvane.toml loop --corner tt`, MULVANE_LOOP_WORKERS=1, machine at a load of 6 to 8 on
8 cores; each ngspice run's CPU from os.wait4 in a wrapper outside the tree), cpu_s 1970.5:

| deck | CPU s | read by |
|---|---|---|
| lock run (49.4 ns, 27660 steps) | 878.2 | lock_count, power (loop14: its count and sign rows) |
| first fb run (16.7 ns, 9301 steps) | 327.5 | the lock run's vctrl and reference; the model's start |
| settling run (320 ns) | 209.6 | lock, lock_typical, model_agreement |
| regulator tone run (5 ps) | 167.7 | settling run's pole, model |
| line decks, 2 at 2 ps | 123.8 | vctrl_v (both runs), the settling run's table, model |
| search decks, 3 at 5 ps | 115.6 | band, the line decks' voltages |
| pump ramps at 0.2 ns, trim twice | 68.4 | model only |
| detector deck, 5 + 4 cycles | 49.5 | model only |
| divider chain | 25.2 | settling run, model |

The two whole-PLL runs are 61 % of the bench, at 32 to 35 ms a step (747 BSIM-CMG devices,
Sparse), the step held at 2 ps nearly throughout.

Cuts taken (a662d2e):

1. Pump and detector fits as the model bench takes them (fit_pump, doc/notes/model-cpu.md):
   the servo's trim found once for both ramps (it was found inside each), the ramps at 1 ns
   (the bins within 0.02 % of 0.2 ns there), three cycles of each detector case. They feed the
   model alone. 117.9 -> 53.9 s at tt.
2. The regulator's tone run at the model bench's 10 ps (reg_tone_run; f_reg 454.8 against
   461.5 MHz at tt in that note), a pole 50 times the loop's bandwidth. 167.7 -> 125.9 s.
3. The lock run stops 0.1 ns after its last compared reference edge's source (LOCK_MARGIN)
   instead of 0.6 ns: the same eleven compared edges. The run on 0c4a69a's lock data cut at
   the new stop gives every lock figure to the digit (11 edges, 3.9457 / 4.0330 ps, 97.383 ppm,
   count 1, sign 1, 0.98804 mW). 1 % of the lock run.

Tried or weighed, not taken:

- The search decks and the line decks, shorter: the line's first deck sits at
  vmid + (4 GHz - f_search) / 10 GHz/V rounded to 0.1 mV, 8.4 uV from the rounding at tt
  (18 and 28 uV at slow and fast), so a search deck that reads 20 ppm otherwise moves both line
  decks; and vctrl_v (rounded to 0.1 mV) lies 40 / 21 / 19 uV from its rounding at tt / slow /
  fast, about 40 ppm of frequency at slow and fast. A line deck counting its 20 cycles from
  2.4 ns instead of 5.2 ns (sized from the search's frequency) reads hundreds of ppm otherwise
  (the search decks' first 10 cycles against their last 20: -1080 to +2500 ppm). Both stay.
- The first fb run's settling before its count (F_SETTLE 8 ns): from its outp edges at
  tt / slow / fast, counting from 5 ns reads -6.7 / +0.5 / +3.2 ppm against 8 ns, from 6 ns
  -4.9 / -8.1 / -0.7 ppm; 2 ns windows still swing +-35 ppm at tt with the fb period. 2 ns of
  the 16.7 ns run, with the lock run's vctrl moved by up to 8 ppm: not run.
- The first fb run as the lock run's start: the lock run needs its vctrl (from the first fb
  run's frequency) at time 0, so its 8.5 ns before the first comparison cannot be the first fb
  run's; a lock run continued from the first fb run (vctrl moved by a charge, the reference
  moved after the count) would save under 10 % of the two runs and start its ten cycles from
  a ring 16 ns old, not 8.
- The lock run's step above 2 ps: the whole deck stopped at 2.5 to 5 ps at fast
  (doc/notes/loop-timestep.md); not run.
- loop14 repeats at tt, to the deck, the loop bench's vmid, pump ramps, detector deck and the
  search decks of bands 4 and 2 (130 s after this cut); benches share no results, so that is
  for the sign-off configuration, not this bench.

Runs (`signoff sim signoff/mulvane.toml loop --corner C`, MULVANE_LOOP_WORKERS=1, one bench at
a time, machine at a load of 6 to 8):

| corner | commit | cpu_s | phase_err_ps | model_err_pct | fout_err_ppm | power_mw | fb_count_ok, sign |
|---|---|---|---|---|---|---|---|
| tt, before | 0c4a69a | 1970.5 | 9.80945 | 2.34509 | 97.3828 | 0.988045 | 1, 1 |
| tt | a662d2e | 1818.0 | 9.81056 | 2.34529 | 97.3828 | 0.988045 | 1, 1 |
| tt, CI (8 at once) | 10ffef7 | 1820.4 | 9.80945 | 2.34509 | 97.3828 | 0.988045 | 1, 1 |
| fast | a662d2e | 2110.1 | 8.82364 | 6.6304 | 96.3455 | 1.29966 | 1, 1 |
| fast, CI (8 at once) | 10ffef7 | 2018.2 | 8.71826 | 6.69781 | 96.3455 | 1.29966 | 1, 1 |

Per deck on a662d2e, tt / fast: pump ramps and trim 24.8 / 19.2 s, detector 29.1 / 30.0,
tone run 125.9 / 201.6, search 107.2 / 166.2 (4 decks at fast), line 127.4 / 84.2, divider
35.3 / 58.9 (reordered once at fast, as in CI), first fb run 281.7 / 356.8, lock run 857.1 /
953.0, settling run 224.4 / 235.1. The same decks read 10 to 20 % apart between runs at this
load (the divider chain 25.2 / 35.3 s at tt), so cpu_s before and after are within that noise
of each other: the cut is 110 to 120 s of CPU a corner, 6 %.
Every other figure as before to the printed digit at both corners (band, vctrl_v, kvco,
ring_start_ps, whole_freq_err_ppm, lock_vctrl_v, lock_shift_ps, lock_first_err_ps,
lock_err_ps, model_lock_err_ps) but those the tone run's pole reaches: phase_err_ps +0.0011 ps
at tt and +0.105 ps at fast (0.53 % of the row's 20 ps), phase_mean_ps -8.8808 -> -8.8822 and
-7.2955 -> -7.3132, model_err_pct +0.0002 and -0.067 (0.34 % of its 20 %).
Loop at slow and loop14 at tt were not run on a662d2e alone; the whole run of .ci/run on
b86a2cd (2026-12-25), which holds this cut, ran them: loop at slow phase_err_ps 13.4776
(13.48 in the whole run on 82e2d4a), fout_err_ppm 140.875 (140.9), model_err_pct 6.0035
(6.001), cpu_s 1630.9; loop14 at tt phase_err_ps 13.1736 (13.17), fout_err_ppm 101.366
(101.4), model_err_pct 3.6315 (3.719), fb_count_ok 1, correction_sign 1, cpu_s 1930.8. The lock rows' CPU
stays where it was: the two whole-PLL runs (61 % of the bench) are what a larger cut has to
take, and each way to them weighed above moves the lock run's start or its step.
