# Loop bench: the settling run's oscillator table did not reach the lock point

What failed: the whole run of .ci/run on b356596 (2026-12-21, stopped by hand after the loop
benches had printed) gave at slow phase_err_ps 21.45 (row lock, at most 20) and model_err_pct
171 % (row model_agreement, at most 20 %): the settling run's first comparison came 530 ps
late against the model's 274 ps, one ring period more. tt and fast agreed (276.6 / 276.5 ps and
298.1 / 297.6 ps).

Cause: after the band bank's refit and the search's new pick, band 7 at slow locks at 0.3607 V,
5.3 mV below the lower of the two fit decks (0.366 and 0.376 V: the second deck always goes 10
mV above the first, whichever side 4.0 GHz lies on). The bench ran a third deck only beyond
15 mV, so the line's 4.0 GHz point was extrapolated, while the behavioural oscillator's table
held just the two decks: the bench's own interpolation (np.interp, flat past the last point)
took f0 = 4.043 GHz at the start instead of the line's 4.000 GHz. With 1 % on f0, the ring's
phase at the dividers' release moved across dclk's half (the retimed release of analog/div2.sp
counts from one edge later in dclk's low half; the phase fraction read 0.526), so the deck's
oscillator was placed one ring edge later than the model's count.

Fix (benches/loop.py): a third deck when the 4.0 GHz point lies more than 5 mV outside the fit
decks (was 15 mV), and the oscillator's table carried on along its end segments (their measured
slopes, the same line that gives the lock point) to 20 mV either side of the start, so that the
deck's oscillator and first_fb read one line. A test with a known answer (tests/test_loop_bench.py)
checks the carried ends and the start read from them. Shown by the loop bench in the next whole
run.
