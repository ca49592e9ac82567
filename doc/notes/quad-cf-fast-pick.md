# ring: with the quadrature loads the bandwidth at fast went over 18 MHz

What failed: row bandwidth (N = 16, 6 to 18 MHz), at fast. The model bench on a merge of the
quadrature outputs (Cf 0.44 fF x cfac on p0/n0/p2/n2; `signoff sim signoff/mulvane.toml model
--corner slow,fast`, scratch merge of 1aabc7d with the quadrature branch, 2026-12-22): 18.081
MHz at fast (6.811 at slow). The ring ran 0.50 to 0.63 % slower at fast than without the Q
buffer and its dummy (doc/notes/quad-cf-corners.md), and with the regulator's -25 mV offset the
search's pick at fast moved to band 3 (pick_m25 = 3), which locks at 0.425 V with Kvco 14.77
GHz/V: bw_b3_m25_mhz 18.081. At vmid and +25 mV it still took band 1 (11.77 MHz).

Cause: the buffer's input is device capacitance, which grows at fast (1.42x tt's over cfac),
while Cf follows cfac; Cf 0.44 fF centred tt and left fast 0.57 % slow, enough to lose the
count of band 2 at fast's vmid - 25 mV, so the search took the faster band 3, where the curve
is steeper. The bandwidth's spread over the search's picks is what the gain calibration would
take out (design review R2, R25); without it the pick must not move.

Fix (analog/ring.sp): Cf 0.23 fF x cfac on the four loaded outputs, where fast holds (the slope
at fast, -2.7 % a fF, from the ring bench at 0.334 and 0.44 fF). Ring bench at tt, slow and
fast on 1aabc7d's merge with Cf 0.23 (2026-12-22), against the ring without the quadrature
buffers (c59550d): the frequency at vmid +0.52 to +0.72 % at tt, +1.17 to +1.54 % at slow,
-0.09 to -0.03 % at fast (bands 0 to 7); range_high 4.668 GHz at slow, range_low 2.125 GHz at
slow, band_step 6.42 % at slow, overlap 33.16 %: every ring row met. Model bench at the three
corners on the same tree: bandwidth 16.687 / 7.183 / 14.861 MHz (tt / slow / fast; pick at
-25 / 0 / +25 mV: 6 / 5 / 4, 7 / 7 / 6, 2 / 1 / 1), peaking 0.741 / 0.755 / 0.931 dB, relock
92 / 104 / 88 ns, cold start 2.170 / 2.670 / 2.146 us, jitter 3.059 ps at slow: every N = 16
row met. The cost: at tt the faster ring moves N = 12's lock (band 1 at every offset) and its
bandwidth to 18.102 MHz, over 18 (17.200 before; row bandwidth_n12, missed at fast already:
31.593 MHz), and N = 14 at fast reads 20.454 MHz (19.236 before). Both are the gain
calibration's (signoff/pending).
