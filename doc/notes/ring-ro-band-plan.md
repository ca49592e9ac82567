# ring: Ro with the coupled-input cell (the band plan)

Seen: with the coupled-input cell (doc/notes/ring-balance.md, attempt 5) and Ro 1.5 k every band
ran 4 to 7 % faster than the cell before at the same vring, and the tuning 1.2 to 1.3 x steeper
(scratch tune.py, band 7 at 0.40 V: 4.771 / 4.632 / 5.069 GHz against 4.549 / 4.330 / 4.899 at
tt / slow / fast). Model bench at fast (`signoff sim signoff/mulvane.toml model --corner fast
--out build/ac/model_fast`): bandwidth 18.061 MHz against the row's 18; ring bench at tt
(build/ac/ring_tt): window_margin 5.8 mV (N = 12 on band 1 from 0.370 V at 25 C to 0.306 V at
125 C).

Cause: the stage delay is (Ro + Rdev) C; the faster, steeper ring puts the lock points lower on
steeper curves: more Kvco / N at ff, and N = 12 at tt further below vmid.

Fix: Ro 1.6 k. Tried (signoff sim, ring / model benches, build/ac/r17_* and r16_*):

| Ro | bandwidth N = 16 at slow / fast (MHz) | jitter slow (ps) | window_margin tt / slow / fast (mV) | range_high at rc_fast (GHz) |
|---|---|---|---|---|
| 1.5 k (search of three trials) | - / 18.061 | - | 5.8 / 42.9 / -44.8 | - |
| 1.7 k (three trials) | - / 15.192 | - | 21.2 / 35.8 / -34.9 | - |
| 1.7 k (four trials) | 6.381 / - | 3.573 | 38.7 / - / -22.3 | no lock for N = 16 in 5 window decks at -40 C |
| 1.6 k (four trials) | 8.656 / 15.085 | 3.596 | (whole run) / - / -28.1 | 4.143 |

1.5 k misses the bandwidth at ff; 1.7 k leaves N = 16 no lock point at rc_fast (ff, -40 C, R and
C +20 %) and 6 % of bandwidth margin at slow; 1.6 k keeps both. The balance does not depend on
Ro (attempt 5).
