# cosim bench: the relock on transistors with the RTL missed the lock row in the run

What failed: row cosim_lock. `signoff sim signoff/mulvane.toml cosim --corner tt` on 79214e9
(2026-12-22, stop after reference edge 28): lock_err_ps 130.42 ps against 20 ps, last_err_ps
-27.14 ps, err_slope_ps -17.51 ps a cycle, fout_err_ppm +4131, fb_count_ok 0, locked 0. The same
bench stopped after edge 34 (337e9a6, 2026-12-22): lock_err_ps 61.65 ps, the error at the last
ten edges +11.05, -4.66, -17.06, -27.14, -35.61, -42.81, -48.90, -54.04, -58.29, -61.65 ps,
fout_err_ppm +2300, fb_count_ok 1. The sequence was met: 0 errors of 17 checks on 79214e9; the
run on 337e9a6 printed 3, the codes' check that doc/notes/cosim-initial-outputs.md mends, and
its waveforms read again with the checks of 3cf12b3 give 0 of 17.

What the run shows (the compared edges of the run on 79214e9; vctrl, vring, C1 and outp from its
waveforms): before cp_en the ring runs +460 to +520 ppm fast at the held vctrl (the whole deck
against the fits' deck; the loop bench's first fb run read +548 ppm on cfc0595). The first
comparison (edge W + 13) finds fb 143.6 ps late, the wake's own offset. On cp_en (W + 14) vctrl
steps 0.19 mV down (0.39349 to 0.39330 V) and the ring to -8 ppm; for four cycles the error
moves 143.6, 141.5, 141.6, 140.8, 137.5 ps. The pump then lifts vctrl by 2.2 mV (outp +6172 ppm
at W + 21) while C1 moves 0.2 mV: the correction rides on the proportional path. The error
crosses zero between edges 25 and 26 (near 104 ns, 99 ns after W) with outp still about +3000
ppm fast, and goes on to -61.7 ps at edge 34, 8 ps a cycle further at the end. The model with
the RTL gives the wake's relock within 20 ps in 92 ns at tt (doc/datasheet.md, "Modes"), and the
loop bench's settling run (behavioural ring, the same filter and pump) took a 276 ps first error
to a -25 ps undershoot.

Cause, in part: the pump delivers little of its charge in its first cycles after the wake. A
scratch run of the bench's deck (1d2c0d9, signoff's tt header, 2026-12-22, stopped after edge
21, 1038 s of CPU) wrote the detector's up and dn, the pump's trim node tg, ib_cp, vctrl and C1.
The charge into the filter a cycle, C2 dvctrl + C1 dV(C1), against 40 uA times the up-less-dn
pulse width: edge W + 14 (cp_en) -0.73 fC against +5.69, then -0.07 / +5.71, +0.61 / +5.65,
+1.48 / +5.54, +2.50 / +5.27, +3.58 / +4.77 fC at W + 15 to W + 19, with up pulses of 177 to 154
ps and dn pulses of 35 ps throughout; ib_cp held 0.3615 V, and tg, parked at vss in standby
(analog/cp.sp), rose only from 0.0001 to 0.048 V by W + 19 (0.342 V held in the pump bench's
deck, doc/notes/cp-servo-held-pulse.md). So for about five cycles the pump gives a small share
of its charge while fb stays 140 ps late, which is the stall seen above; the loop then
integrates that error into C1 and undershoots. Which of the pump's parked nodes holds the up
current back, and whether the settling run's pump (never parked there) hides it, were not
isolated.

Fix (then): none. The row stays as it is (the specification's lock limit over the run's last ten
cycles) and is missed; the run's length is set by the CPU budget (doc/notes/cosim-step-cost.md),
which leaves 13 cycles with the pump on, against the relock row's 300 ns. Open: the pump's start
after standby (its parked nodes against its first pulses), a settling run of the wake with the
regulator's wake and the pump's enable in it, and the model on the same sequence, to find which
part the model and the settling run leave out.

## With the held pump (c59550d): the run ended in the relock's undershoot

What failed: row cosim_lock again, by less. `signoff sim signoff/mulvane.toml cosim --corner tt`
on c59550d (2026-12-22, stop after edge 28): lock_err_ps 38.32, lock_mean_ps -28.03,
last_err_ps -29.06, err_slope_ps +3.90, fout_err_ppm +1628, fb_count_ok 1, ctl_errors 0 of 17,
cpu_s 1537.7 (fits 113.7, run 1421.6).

What the run shows (its compared edges and waveforms): the pump no longer stalls. From the
first comparison the error goes 143.6, 141.5 (edge W + 14, cp_en), then 116.9, 76.4, 37.0, 6.0,
-14.9, -27.7, -34.8, -37.9, -38.3 ps (edge 24), and back at about 3 ps a cycle to -29.1 ps at
edge 28. C1 rises 0.26 mV (0.39349 to 0.39375 V by edge 22) while the first error is taken out;
before cp_en the ring ran +460 to +525 ppm fast at the held vctrl (the fits' deck against the
whole deck); from edge 24 to 28 vctrl sits 0.34 to 0.41 mV below C1 at the reference edges. The
undershoot then drains through R C1 (197.5 ns). The row's ten edges (19 to 28) began four
cycles after cp_en, inside the correction, and ended at the undershoot's deepest part: a loop
relocking this way cannot show 20 ps over those edges, and the run could not go further within
the CPU budget.

Cause: the run's length, not the relock. Each step of the run cost as much as the loop bench's
but took twice as many steps once the ring ran, because ngspice cuts trtol with XSPICE bridges
in the deck (doc/notes/cosim-step-cost.md).

Fix: the deck sets xtrtol = 7 (the loop bench's integration), which halves the running steps,
and the run stops after edge 45, 30 cycles after cp_en, for less CPU than edge 28 took. The
relock itself is unchanged (errors within 0.5 ps of the run on c59550d to edge 28). Runs
(2026-12-22, tt), worst |fb - ref| over the last ten compared edges: stop after edge 42 (scratch,
d5481e3 with STOP_EDGE 42) 18.38 ps, edges -18.38 at 33 to -12.78 at 42, cpu_s 1429.4; after
edge 50 (scratch) 13.00 ps, -13.00 at 41 to -10.51 at 50, cpu_s 1648.4; the bench as committed,
after edge 45 (b79eec9): 15.57 ps over edges 36 to 45, cpu_s 1425.2, met (doc/loop.md, "The loop
with the RTL in the run").

Open: the tail. The error stays between -13 and -10 ps from edge 41 to 50 and drains at 0.3
ps a cycle (R C1). Part of it may come from the held vctrl, which runs the ring 460 to 525 ppm
fast before cp_en because it is the fits' deck's 4.0 GHz point, not the whole deck's lock point
that standby would hold; a held vctrl from a whole-deck run would remove that, at the price of
that run's CPU. Not tried, and how much of the tail it makes was not isolated.
