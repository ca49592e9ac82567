# Ripple bench: CPU of the ripple transients

What was seen: the ripple bench took 875 / 717 / 1020 s of CPU at tt / slow / fast in the whole
run on a1256b6, against a budget of 1000 s over the three corners. A run at tt on 2a87193 (the
circuits of a1256b6), one simulator at a time (MULVANE_RIPPLE_WORKERS=1), took 787.7 s; by deck
(wall time, one at a time): vmid and the band search 66 s, the line fits 39, the ripple
transients 215 (10 MHz, 107.2 ns) + 76 (30 MHz) + 52 (100 MHz) + 47 (250 MHz), the quasi-static
pair 64, the regulator's tone run 66, the pump's ramps 40, the two divider chains 32, the pump's
two lock decks 97. The row (12.4585 ps) is the 10 MHz tone's; 1 MHz gives 10.19, 30 MHz 5.24,
100 and 250 MHz 2.50 and 2.68.

Cause: the transients run 50 steps a cycle for one to four ripple periods each, and every deck
but the fb path's feeds the row at 10 MHz (Kvco, Icp and the regulator's pole set H there). The
step cannot grow: at 10 ps the 10 MHz deck stopped on "timestep too small" at 25.7 ns (node
en_b, tt, scratch on a1256b6's deck), and 2.5 ps had moved the 30 MHz figure by 7 %
(ripple-jitter.md).

Tried, not kept (tt, scratch runs of this commit's decks):
- All four tones in one 100 ns deck (each its own SIN source in series, fitted together): the
  10 MHz figure moved by -3.0 % at outp (11.257 to 10.922 ps pp, loop open), +2.4 % at dclk and
  -5.3 % at the ring, 30 MHz by -7.2 % at outp. The one-period fit is that sensitive: on the
  10 MHz deck alone, fitting sinusoids at 30, 100 and 250 MHz with it moves outp by +1.3 %.
- KLU: the 10 MHz deck's figures within 0.007 %, but the 250 MHz deck ran 33.6 / 35.6 s against
  34.4 / 34.8 s with the default solver (alternating runs, rshunt = 1e10 added, since KLU alone
  logs "singular matrix" warnings at the operating point). No gain to keep.

Fix (commit 47fb109):
- 100 and 250 MHz share one deck: 20 ns fitted, 2 periods of 100 MHz (as its own deck had) and 5
  of 250 MHz (4 before), each tone fitted with the other (model/ripple.fm_from_periods, optional
  `others`). 23.2 ns of transient less. Both stay far under the row: at tt 100 MHz 2.50 to 2.44
  ps pp (ring 1.650 to 1.532, outp 2.464 to 2.406), 250 MHz 2.68 to 2.66 (ring 1.170 to 1.096).
- The pump's lock decks (the offset against vdd) run 10 reference cycles, not 16: the offset
  over the last 8 is 0.6367 ps/V at 16 cycles, 0.6493 at 10 (tt), 2.0 %; its share of the row
  is 2 x 5 mV x 0.64 ps/V = 0.006 ps at tt. The row moved 12.4585 to 12.4586 ps.
- 10 and 30 MHz, the quasi-static pair, the fits, the regulator's run, the ramps and the divider
  chains are the same decks as before: their figures are the same to the last digit.

Runs (47fb109, one simulator at a time): 563.5 / 646.1 / 693.3 s at tt / slow / fast, 1903 s
in all against 2612 in the whole run on a1256b6. The same 10 MHz deck took 215 s in the run
before and 166 s in tt's run after: the machine's load moves a deck's CPU by a quarter, so the
cut is better read in simulated time: ripple transients 198.1 to 175.0 ns, lock decks 2 x 65.2
to 2 x 41.2 ns (about 10 % of the bench). Row figures 12.4586 / 10.4938 / 19.3891 ps (worst at
10 / 1 / 10 MHz) against 12.46 / 10.49 / 19.39 on a1256b6. a1256b6's own 100 and 250 MHz decks,
rebuilt from these runs' shared deck and run at the same lock points, give closed-loop 3.050
and 3.026 ps pp at slow (shared deck: 3.050, 3.024) and 2.320 and 1.847 at fast (2.288, 1.855).

Budget: missed. The decks that set the row's 10 MHz and 1 MHz values (the search and fits 80 s,
the 10 MHz deck 166, the quasi-static pair 50, the regulator's run 56, the pump's ramps 31 and
lock decks 52, the dividers 29) took 464 s of tt's 563.5 after the cut; the 1000 s over three
corners needs a step that holds the 10 MHz and 1 MHz figures, which these decks
do not have today, or fewer decks by a change of method (a no-ripple reference deck subtracted
from each tone's period sequence would take the start's drift out of the one-period fit and let
tones share a deck; it changes every figure and is not made here).

Re-proof: `MULVANE_STEPS=1` runs the lock point and the 100 and 250 MHz tones in the shared deck
and in their own decks (loop-open figures, steps_ripple_*_new / _old); at tt on fc47592 (the
rows' path as 47fb109) it took 198.4 s of CPU and gave the two runs' figures to the last digit
(outp 2.406 against 2.464 ps pp at 100 MHz, 2.147 against 2.164 at 250 MHz). Rerun it when the
regulator, the ring or the buffers change: the shared deck stands while both tones stay far
under the worst.
