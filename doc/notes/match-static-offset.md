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

Cause, found with three scratch copies of seed 3's in-phase deck (lock0, 16 cycles at tt)
that also wrote v(dm), v(su) and v(sd): with the whole draw, dm sits 213 mV above vctrl
between pulses and vctrl drifts 0.46 mV over 8 cycles; with the dummy buffer's four devices
unshifted, the same (213 mV, 0.46 mV); with the five current-setting devices unshifted (the up
and down sources, their replicas and the input diode), dm is 0.4 mV from vctrl and the drift
is gone. So it is not the buffer's offset: it is the pump's up-down current mismatch (seed 3
shifts the down sink by -37 mV and its replica by +10 mV; those devices sit near weak
inversion at Vgs ~0.37 V, where a few tens of mV move the current by tens of per cent), which
the steering sends into dm while the switches are off. The dummy buffer, a five-transistor
amplifier on a 10 uA tail, cannot carry that difference, so dm runs away from vctrl, and each
switching then shares C(su) and C(sd) times 213 mV with vctrl: about 1.5 fC a cycle, which
the loop cancels with a static offset of -74 ps.

Note on the draw: the bench gives every transistor the same 15 mV sigma whatever its size; the
pump's sources (16 and 32 fins at L = 84 nm) would by area have a few millivolts. The finding
stands as a sensitivity: the pump needs either a dummy buffer that can carry the worst
up-down difference (a class-AB output, or a larger tail), or current sources biased further
into strong inversion so that a threshold shift moves them less.

Fix, not done yet: one of the two above, then the match bench again. The row stays missed, on
signoff/pending with this figure.
