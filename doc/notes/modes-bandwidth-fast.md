# Bandwidth at N = 14 and 12 at fast and at cold_slow: over 18 MHz (open)

Seen: the model bench with the later modes' rows (`signoff sim signoff/mulvane.toml model
--corner tt,fast -j 2` on f566554, 2026-12-22) gives at fast bw_n14_mhz 19.236 (limit 18,
6.9 % over) and bw_n12_mhz 29.789 (65 % over); peaking stays 0.54 to 0.69 dB. At tt both are
inside, with little margin: 17.555 MHz at N = 14 (band 4 with the -25 mV offset) and 17.200 MHz
at N = 12 (4.4 %).

Cause. In each band the ring runs at f = a_band g(v_ring), so at the lock point
Kvco / N = f_ref g'(v) / g(v): the loop's gain does not depend on N or on the band, only on the
level v_ring at which the loop locks (and on the corner's g and Icp). The search picks the
slowest band that counts 64 or more at vmid, so the loop locks at or below vmid, the lower the
more the picked band's count exceeds 64. At fast the bank sits high: band 1 at vmid (0.4395 V)
runs 4.078 GHz and band 0 3.87 GHz (design review R25), so the search's pick, band 1, counts 74
at N = 14 and 86 at N = 12 and locks 49 and 80 mV below vmid (0.3905 and 0.3590 V), where g'/g
is steep near the ring's threshold: Kvco 14.18 and 17.58 GHz/V against 10.18 at N = 16 (band 1
at 0.4315 V, count 65). Kvco / N rises 1.40 and 2.30 times, and the bandwidth with it
(11.34 MHz at N = 16, band 1, offset 0). Band 0, which the closed-loop trial could reach, locks
as low (3.87 GHz at vmid): no band choice and no other preset level moves the lock point up,
since vmid sets only where the search counts.

What fixes it: the loop's gain follows the picked band's count, which the logic already holds
(the KVCO register). A pump current code set from that count is the gain calibration of
design review R2 and the architecture's plan ("Loop, bands and gain"). The model's arithmetic on
the measured plants of that run (benches/model.py transfer(), every pump current scaled by s,
all else as fitted):

| corner, N | band, count | s = 1 | s = 0.75 | s = 0.5 | s = 0.4 |
|---|---|---|---|---|---|
| tt, 16 | 5, 66 | 12.72 MHz | 9.17 | 5.97 | 4.79 |
| tt, 14 | 2, 64 | 11.55 | 8.36 | 5.49 | 4.43 |
| tt, 12 | 1, 71 | 17.12 | 12.31 | 7.82 | 6.19 |
| fast, 16 | 1, 65 | 11.34 | 8.42 | 5.75 | 4.75 |
| fast, 14 | 1, 74 | 19.14 | 13.68 | 8.87 | 7.13 |
| fast, 12 | 1, 86 | 29.59 | 20.94 | 13.04 | 10.24 |

(offset 0; peaking 0.54 to 1.87 dB over the table.) A rule on the count alone, Icp x 1 for 64
to 70, x 0.75 for 71 to 79 and x 0.5 for 80 and above, puts these six at 8.4 to 13.7 MHz, inside
the plan's 7.2 to 14.4 MHz aim, whatever N is. A per-N code alone cannot: tt and fast at N = 12
need 0.75 and 0.5.

The crossing cold_slow (ss at -40 C; the model bench with `--corner slow --at temp=-40` on
7b6347d, 2026-12-22) shows that the count alone is not enough either: there the ring's g'/g is
steep at the lock levels although the counts are near 64. N = 14 takes band 7 (count 62, every
band slow: it locks above vmid at 0.3978 V, 14.47 GHz/V) at 18.50 MHz, and N = 12 band 6
(count 68, 0.3790 V, 15.56 GHz/V) at 22.58 MHz; with the -25 mV offset band 7 at 25.20 MHz
(bw_n12_mhz). The same arithmetic there: N = 14 at s = 0.75 13.89 MHz, N = 12 at s = 0.75
17.43 and at s = 0.5 11.42 MHz. So the code must come from the gain measured around the lock
point, as the architecture plans it (preset taps on both sides of vmid, two counts, the pump
code from their difference), not from the search's count; at slow N = 14 and 12 stay inside with one
current (7.27 to 13.12 MHz over their reachable lock points).

Why it is not built here: the pump has no current code in its circuit (analog/cp.sp and
analog/bias.sp take none; the model's icp_code_gain and its `icp` control are there but nothing
sets them). The code needs the pump's or the bias's mirror segmented with switches, its pins
through analog/mulvane_pll.sp to every deck that places the bias or the top, the pump bench
measuring Icp at each code at every corner (the model's icp_code_gain from that, not assumed),
the vmid block's taps on both sides of vmid, and the sequencer counting at both taps and setting
the code (its register field and a logic case). Until
then the two rows stand missed on signoff/pending. The other way, a bank that reaches lower at
fast (a fourth band bit, or a bank whose spread over corners is smaller: design review R25),
would move the lock point itself, and every ring row with it.
