# cp: the down-current servo wound its trim in a held dn pulse

What failed: with the servo's first cut (08706dd: its tail switched off while up or dn was
on), the pump bench at tt (signoff sim signoff/mulvane.toml pump --corner tt, 2026-12-21) read
icp_up_ua 40.63 against icp_dn_ua 53.14 at 0.40 V, mismatch_pct 26.7 over the window, from the
held ramps; the rows (spur -101.1 dBc, no flag error) were met, and the match bench's lock
runs were not affected (seeds 1 to 4 within +-5 ps), but the held ramps feed the model's and
the loop bench's Icp(v_ctrl).

Cause, from a scratch copy of that ramp_dn deck writing the servo's nodes: with dn held, the
dummy node gets only the up current and rises to 0.68 V; with its tail off the servo's pair
still conducted, Nt1 charging the tail node from the mirror and Nt2 passing it on into tg
(0.343 -> 0.401 V in 300 ns), so the trim grew through the held pulse. Snapping the mirror's
gate to vdd during pulses made it no better (tg 0.342 -> 0.396 V): the path is the pair, not
the mirror.

Fix (analog/cp.sp, 09def9e): the servo runs all the time and its output reaches tg through
two series switches, closed only while up and dn are both off; in the same scratch deck tg then
held 0.3421 V over 300 ns. The ramp_dn deck starts at vdd - 30 mV, where the up source has no
headroom and the servo's operating point would set the trim for 36.9 uA (scratch DC at tt);
the bench now starts the trim at its value at the lock point (benches/pump.py, trim_at), as the
preset leaves it. The pump bench then read (signoff sim signoff/mulvane.toml pump --corner C,
2026-12-21, on 09def9e):

| corner | icp_up_ua / icp_dn_ua at 0.40 V | mismatch_pct | icp_r_mv | spur | flag errors |
|---|---|---|---|---|---|
| tt | 40.63 / 40.31 | 0.82 | 79.0 | -94.0 dBc | 0 of 64 |
| slow | 32.80 / 32.32 | 1.81 | 76.2 | -103.1 dBc | 0 of 64 |
| fast | 51.64 / 51.54 | 0.19 | 80.5 | -87.5 dBc | 0 of 64 |
| cold_slow | 32.94 / 32.25 | 2.13 | 76.3 | -98.7 dBc | 0 of 64 |
