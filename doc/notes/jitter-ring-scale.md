# Jitter at slow: the ring scaled x 1.25 in width (on attempt 1's cell; not in the design)

Seen: rj_ps 3.26 at slow (ring 2.752, R 1.311, regulator 1.144, pump 0.162 ps; model bench at
slow on bc2674d, 2026-12-23) against 3.06 ps on c55438d: vmid on the lock's slope put the slow
locks lower, where Kvco is higher, and the filter's R and the regulator's noise grew with it.

Cause: R's and the regulator's shares scale with Kvco at the lock, which the bank regrade
(doc/notes/window-bank-regrade.md, E: 3.05 ps) can lower only by moving N = 16 above vmid, where
the bandwidth falls under 6 MHz. The ring's own share scales as 1 / its current.

Fix: the ring x 1.25 in width (main N 90 / P 120, Ro 1.2 k, pair 15 + 15, forcing devices 40,
enable inverter 5, bank and Cf x 1.25 with the switches kept, Cf +0.19 fF for the loads outside
the ring that did not scale). Runs on a worktree of bc2674d with analog/ring.sp so edited
(`signoff sim signoff/mulvane.toml BENCH --corner C`, 2026-12-23):

| | x 4 (bc2674d) | x 5 (this) | x 6 (tried) |
|---|---|---|---|
| rj at slow (ps): ring / R / regulator | 3.26: 2.752 / 1.311 / 1.144 | 3.055: 2.524 / 1.294 / 1.123 | no figure (below) |
| window_margin tt / slow / fast (mV) | 33.3 / 49.4 / -27.1 | 33.6 / 51.8 / -29.0 | 32.2 / 50.2 / -31.2 |
| band 7 at slow's vmid (GHz) | 4.159 | 4.132 | 4.143 |
| N = 16 bandwidth tt / slow / fast (MHz) | 7.65 / 7.35 / 12.07 | 7.67 / 7.05 / 12.50 | |
| N = 14 bandwidth at fast (MHz; row at most 18) | 17.45 | 17.85 | |
| regulator bw / pm at slow, fast | | 126.6 MHz / 86.9 deg, 589 / 79.4 | 122.0 / 87.2, 545 / 80.6 |
| balance slow / fast (%) | 3.18 / 2.25 | | 3.14 / 2.22 |

x 6 (Ro 1.0 k, Cf +0.26 fF): the model bench at slow stopped in its start fit ("two dclk edges
within one period"): the ring's first periods after en run 220 ps rising to 251 ps over about
3 ns at every scale tried (x 5: 220.5, 229.8, 234.8, ...; x 6: 219.2, 228.9, 233.7, ...), and
the fit's line through the last 20 edges, rounded back to the first, takes the accumulated lead
as a skipped period at x 6; not mended (the start fit's reach, not the ring), so x 6 has no
jitter figure. x 5 met 3.06 ps by 5 fs on attempt 1's cell; it was not kept, because the cell
itself changed (doc/notes/ring-balance.md, attempt 6: 3.24 ps at slow, ring 2.81). The same
x 1.25 on attempt 6 would take its ring share to about 2.58 ps (the x 5 ratio, 2.524 / 2.752)
and the estimate to about 3.04 ps: arithmetic, not run. What is left after that is R's and the
regulator's share at the slow lock (the gain calibration, design review R2).
