# The loop at slow with the wire load doubled: Kvco falls, bandwidth and lock miss

What failed: with every local net's wire load doubled (`make wire2`, 2026-12-21, on 9048ba7's benches and netlists),
at slow the model's bandwidth is 5.24 to 5.27 MHz over the reachable lock points (row
bandwidth, at least 6 MHz; 6.48 to 6.54 MHz with the normal wire load, whole run on 9048ba7),
and the loop bench's settling run ends at 21.17 ps (row lock, at most 20 ps; 17.06 ps
normally). Cold start 3.04 us and relock 128 ns still meet their rows. At tt and fast the loop
still locks (phase_err_ps 9.89 and 9.84, fout_err_ppm +50 and +56; bandwidth 6.73 to 14.68 and
9.44 to 13.12 MHz).

Cause: the slower ring needs a higher control voltage for 4 GHz in band 7, the top band at slow
(0.4124 V against 0.3954 V at the centre lock point), where the tuning curve flattens: Kvco
there falls from 6.02 to 4.94 GHz/V in the model's fit (the loop bench's line: 6.11 to 5.50
GHz/V). The loop's bandwidth scales with Icp x Kvco, so it drops by the same fifth, and the
settling run's tail through R C1 is slower by as much. The band step miss at slow with the
doubled wire (doc/notes/wire2-band-step.md) is the same slowing seen from the ring's side.

Fix, not done yet: the gain calibration of the plan (design review R2 and R11's fallback):
the logic measures the gain around the lock point (two counts at vctrl +- a step, as the search
already counts) and sets a pump code so that Icp x Kvco stays in its window; or more range at
slow so that band 7 locks lower on its curve. Either changes the pump, the logic and the model,
and needs the whole loop again at three corners.

Fix (2026-12-21), two parts:

1. The band bank's refit (doc/notes/wire2-band-step.md) puts band 7 at slow's vmid at 4.158 GHz
   (4.055 GHz with the wire doubled), so N = 16 at slow locks below vmid (0.3736 V) where the
   curve is steeper: Kvco 7.66 GHz/V in the model's fit with the wire doubled.
2. The refit alone left one lock point on a flat top: with the wire doubled and the regulator's
   +25 mV offset, the search's nearest-count pick took band 6 (3.958 GHz at its level against
   band 7's 4.216), which locked at 0.3899 V with 5.03 GHz/V: 5.35 MHz (`signoff sim
   signoff/mulvane.toml model --corner slow --at cwire=0.3e-15` on the refit). The pick is now
   the slowest tried band whose count is 64 or more, else the fastest tried
   (rtl/mulvane_search.sv, model band_search_pick, the logic bench's reference rule): the loop
   always locks at or below the search's level, never above it on the part of a curve that
   flattens. With the wire doubled at slow every offset then picks band 7.

Runs after the fix, 2026-12-21: the model bench at slow with the wire doubled on b356596:
bandwidth 8.297 MHz least (peaking 0.683 dB, cold start 2.738 us, relock 100 ns, jitter 3.124
ps); with the normal wire 6.759 to 9.675 MHz (band 6 at +25 mV counts 64 there, so either rule
takes it). The loop bench at slow with the wire doubled on the refit and the servo pump (before
the buffer's output-driver change; at the search's own level the pick is band 7 under either
rule): phase_err 12.49 ps (row lock, at most 20), lock_count 265 ppm, model_agreement 2.63 %.
The model bench at tt and fast with the new pick (normal wire): bandwidth 9.98 to 15.93 MHz at
tt, 14.22 MHz nearest its limit at fast; peaking 0.76 / 0.95 dB.
