# Jitter at slow: 3.06 to 3.26 ps with vmid on the lock's slope

Seen: the model bench at slow gave rj_ps 3.26 (ring 2.752, filter R 1.311, regulator 1.144,
pump 0.162 ps) on a70d9e4 and in the whole run on d814354, against 3.059 (ring 2.514, R 1.307,
regulator 1.141, pump 0.162 ps) on ccf418c the same day (`signoff sim signoff/mulvane.toml
model --corner slow`, both trees). Row (4 ps) met either way; the stretch row (3 ps) missed
either way.

Cause, as far as read: only the ring's term moved. The jitter estimate runs at the lock point of
the band the search picks at vmid (band 7 both times); the model's fit grid is 25 mV steps from
vmid, and vmid at slow went from 0.3818 to 0.3737 V, so the lock point it found moved from
0.3541 to 0.3552 V (free-running ring 3.988 to 3.999 GHz, Kvco 9.31 to 9.37 GHz/V, the loop's
transfer nearly the same). The ring's phase noise at 1 MHz from the ISF and .noise runs moved
from -81.96 to -81.15 dBc/Hz for that; which part of the estimate (the ISF's kicks, the .noise
points) moves 0.8 dB for a 1.1 mV shift was not found.

Fix: none yet. Next: the estimate at a few lock points 1 mV apart, to separate the ring's noise
from the estimate's own resolution (doc/notes/jitter-isf-linearity.md, jitter-isf-drift.md).
