# cosim bench: the relock on transistors with the RTL misses the lock row in the run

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

Fix: none yet. The row stays as it is (the specification's lock limit over the run's last ten
cycles) and is missed; the run's length is set by the CPU budget (doc/notes/cosim-step-cost.md),
which leaves 13 cycles with the pump on, against the relock row's 300 ns. Open: the pump's start
after standby (its parked nodes against its first pulses), a settling run of the wake with the
regulator's wake and the pump's enable in it, and the model on the same sequence, to find which
part the model and the settling run leave out.
