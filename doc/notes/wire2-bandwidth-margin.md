# bandwidth at tt with the wire load doubled: 7.2 % of margin

What failed: the wire-load check asks for 10 % of margin on every row with the wire load
doubled. The whole doubled-wire sweep on 77c05af (`make wire2`'s commands, 2026-12-22) met
every row, but the bandwidth at tt came to 17.57 MHz against the row's 18 MHz: 7.2 % of margin
(over half the 6 to 18 MHz window), while the normal run's least bandwidth, at slow, was
6.76 MHz (12.7 %).

Cause: at tt with the wire doubled the regulator's -25 mV offset moves the band search's pick
from band 5 to band 7 (band 6's count at vmid stays under 64 with the offset), and band 7 locks
at 0.392 V, where the ring runs so near its threshold that Kvco is 14.77 GHz/V (band 5 at
0.410 V: 9.53 GHz/V, 10.68 MHz). The model bench judges every lock point the search can reach,
offset included (design review R11), so this point sets the row. The spread of Kvco over the
reachable lock points is what the plan's gain calibration takes out (design review R2); it is
not built.

Fix: the spread over corners and wire loads, 6.76 to 17.57 MHz, is 2.6 : 1, inside the row's
3 : 1, so one value of the loop's gain can leave margin at both ends: the filter's R from 2.0
to 1.975 kOhm (analog/lpf.sp). Chosen with the model bench's own transfer function
(benches/model.py, transfer) on the measured plants of the two ends, R scaled and nothing else
(the normal wire's model bench at slow from a whole run of .ci/run started on a978e0c and
stopped by hand after that bench, to take this change; the sweep's at tt on 77c05af):

| R scale | slow, normal wire: least | tt, wire doubled: most | least margin |
|---|---|---|---|
| 1.000 | 6.759 MHz | 17.566 MHz | 7.2 % |
| 0.990 | 6.678 MHz | 17.364 MHz | 10.6 % |
| 0.9875 | 6.658 MHz | 17.313 MHz | 11.0 % |
| 0.985 | 6.637 MHz | 17.262 MHz | 10.6 % |

The bandwidth moves by a little more than R (0.9875 gives 0.985 of it); zeta falls by 1.25 %
and peaking rises by about 0.01 dB. The search's picks, the lock points and Kvco do not move
with R. Runs on the trimmed filter: see the end of this note.

Runs on the trimmed filter (R 1.975 kOhm, 2026-12-22):
- `signoff sim signoff/mulvane.toml model --corner slow` on c625e6f: bandwidth 6.657 MHz
  (band 6 at +25 mV; 10.95 % of margin), peaking 0.794 dB, jitter 3.199 ps (3.19 before), relock
  96 ns, cold start 2.91 us.
- `make wire2` on c625e6f, with the ring bench again on d339e65 (its fast run had stopped on a
  numerical stop: doc/notes/fast-timestep-order.md): bandwidth 17.313 MHz at tt (11.5 %),
  8.168 MHz at slow, 13.84 MHz at fast; every other row met with 10 % of margin or more, but
  balance (missed either way); lock 12.67 ps at slow (12.39 ps before the trim), peaking 1.227 dB
  at fast, jitter 3.132 ps at slow.
- The normal wire at every corner: the whole run of .ci/run on cfc0595 (SIGNOFF OPEN,
  2026-12-22): bandwidth 9.83 to 15.69 / 6.66 to 9.53 / 11.30 to 14.03 MHz at tt / slow / fast,
  peaking 0.97 dB worst, lock 8.79 / 10.53 / 7.89 ps.
