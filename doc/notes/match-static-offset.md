# Match bench: a static phase offset of -74 ps under mismatch (seed 3)

What was seen: the match bench at tt (signoff sim signoff/mulvane.toml match --corner tt,
2026-12-21, on aa5fb58 with the secant iterated) gave static phase offsets of -1.1, +11.0,
-73.5 and +19.3 ps at seeds 1 to 4 (15 mV sigma of threshold offset on every transistor of the
detector and the pump, the same sigma for every device whatever its size). Seed 3 misses the
row match_spo (within +-50 ps). Its spur at the balance point is -62.7 dBc with 25 GHz/V (row
match_spur met) and no flag decision is wrong (row match_flags met). The first run of the bench,
with a single secant step, left seed 3 at -31.7 ps with 0.87 fC a cycle still unbalanced: the
net charge is far from linear in the offset under this mismatch, which is why the bench now
iterates.

What it is not: in seed 3's in-phase run (fb with ref, lock0) the up and dn pulses are 37.0
and 35.7 ps wide and rise 22.2 and 23.9 ps after ref (read from the run's waves), so the
detector's timing is matched to about a picosecond. The 1.5 fC a cycle that pushes the
balance out is charge, not pulse width.

Suspected cause, not yet checked by a run: the dummy node's unity-gain buffer. Under mismatch
its offset (input pair and mirror, four devices of 15 mV each) holds dm tens of millivolts from
vctrl; the steering switches move su and sd between dm and vctrl twice a cycle, so each edge
shares C(su) x offset and C(sd) x offset with vctrl, both of the same sign. With some 30 fF on
su (the 32-fin up source's drain) and 30 mV that is about 1 fC a cycle, the size seen. A run
that prints v(dm) - v(vctrl) per seed, and the same seed with the buffer's four devices left
unshifted, would decide it.

Fix, not done yet: make the charge shared at switching small against the offset (less
capacitance on su and sd, or an offset-free way to hold them), then run the match bench
again. The row stays missed, on signoff/pending with this figure.
