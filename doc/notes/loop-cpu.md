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
