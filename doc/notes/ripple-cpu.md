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

## Second round (34f3f31): per-deck CPU, the pump's ramps and the divider deck

Seen: the whole run on 10ffef7 (the bench as on 0c4a69a) took 1249.8 / 1083.1 / 1491.1 s of CPU
at tt / slow / fast with eight benches at once. Per deck, one simulator at a time
(MULVANE_RIPPLE_WORKERS=1, user + sys of each ngspice run, 34f3f31, load average 6 to 9 on the
8 cores; tt / slow / fast, s):

| decks                                          | tt  | slow | fast |
|------------------------------------------------|-----|------|------|
| 10 MHz tone (107.2 ns)                         | 406 | 316  | 439  |
| 30 MHz tone (40.5 ns)                          | 137 | 105  | 137  |
| 100 and 250 MHz tones (27.2 ns)                | 109 | 63   | 126  |
| quasi-static pair (2 x 16.3 ns)                | 111 | 75   | 150  |
| regulator's tone run (REG_SHORT, 27.5 ns)      | 124 | 99   | 192  |
| vmid and the band search (3 or 4 decks)        | 98  | 116  | 133  |
| line fits (2 decks)                            | 63  | 72   | 67   |
| pump's lock decks (2 x 41.2 ns)                | 106 | 94   | 117  |
| divider decks (2)                              | 48  | 51   | 77   |
| pump's trim and ramps                          | 15  | 17   | 14   |
| all                                            | 1217| 1008 | 1451 |

The same functions at tt on 0c4a69a's code and on 34f3f31's, back to back (scratch): the
pump's trim and ramps 52.1 / 12.9 s, the divider pair 60.2 / 47.6 s.

Cuts (34f3f31):
- The pump's ramps (pump_ramp): the row reads Icp at the lock point only, interpolated between
  the two bins around it; the ramps ran the whole window (0.19 V to the top, 2.3 us x rfac x
  cfac at 0.2 ns). Now each starts 0.12 V before the lock point (after it, held dn) and runs
  0.25 us x rfac x cfac at the model bench's 1 ns step (its MULVANE_STEPS proof: 0.011 % over
  the 29 bins), the servo's trim found once for both (it was solved twice). Five bins or more
  stay in both ramps (the bench's check); the first 20 ns (the jump of Icp R) is dropped as before. Icp:
  41.0257 -> 41.0350 uA (+0.023 %) at tt, 31.5658 -> 31.5898 (+0.076 %) at slow, 53.7453 ->
  53.7568 (+0.021 %) at fast.
- The divider decks (divider_delay): the delay is the first fb rise less the N-th clock edge;
  the model bench's DIV_SHORT ran two more count cycles after it. One (the fewest that the
  divider bench's count check takes: two fb rises, a whole fb cycle) gives the same delay to
  the last digit at every corner (-51.3073 / -66.4013 / -32.7604 ps/V).

Tried, not taken (tt, scratch, one simulator at a time):
- The regulator's tone run at 10 ps (the model bench's REG_STEP): 158.9 s against 159.9 s at
  5 ps; its steps are set by the truncation error of the vctrl tones, not by the largest step.
  f_reg 458.0 -> 454.4 MHz. No gain.
- ngspice's default reltol (1e-3 for the decks' 1e-4) on the tone decks: about half the CPU
  (10 MHz deck 249.7 s, 100 and 250 MHz 61.7 s), figures moved: 10 MHz outp +1.03 %, dclk
  +3.61 %, ring +1.24 %; 100 MHz ring +4.83 %; 250 MHz dclk -2.30 %. The row allows 0.04 ps
  (0.32 % of 12.46 at tt).
- `save` of the six probes only: the same waveforms to the bit, 86.4 against 87.2 s on 20 ns
  of the 10 MHz deck. Nothing.
- Not run: the tones against a no-ripple reference deck. The tone and quasi-static decks hold
  63 % of the bench's CPU at tt and are read as they stand: the one-period fit takes the ring's
  start drift out by its quadratic, so another tone in the deck, another window or another
  drift removal moves the 10 MHz figure by 1 to 7 % (first round and the reltol runs above);
  the quasi-static pair reads 1.47 MHz in 4 GHz at slow (the row there) as the difference of
  two decks with the same start. A reference deck adds 100 ns of its own to share the tones.

The aim of 40 % less is not reached: 4 % of the bench's CPU at tt is cut (the same decks back
to back above, 51.7 s of about 1270).

Runs (34f3f31, `MULVANE_RIPPLE_WORKERS=1 signoff sim signoff/mulvane.toml ripple --corner C`,
one at a time; before: the whole run on 10ffef7, eight benches at once):

| corner | cpu_s before | cpu_s after | ripple_jitter_ps before / after | worst MHz | largest other move |
|--------|--------------|-------------|---------------------------------|-----------|--------------------|
| tt     | 1249.8       | 1220.6      | 12.4586 / 12.4579               | 10 / 10   | loop_bw_mhz +0.029 %  |
| slow   | 1083.1       | 1011.1      | 10.4938 / 10.4857               | 1 / 1     | loop_bw_mhz +0.092 %  |
| fast   | 1491.1       | 1455.7      | 19.3891 / 19.3883               | 10 / 10   | ripple_h_30mhz 0.025 % |

The row stays missed at every corner; band and the worst frequency are the same; the row's
figure moved -0.0007 / -0.0081 / -0.0008 ps (0.04 / 0.41 / 0.04 % of its 2 ps limit), every
other figure by 0.092 % or less.
