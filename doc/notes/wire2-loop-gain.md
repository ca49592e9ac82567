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
