# loop bench: started as after a wake, the lock rows are missed by a slow drain

What failed: with the start taken from the fits alone (no trimming pre-runs, design review
R16), phase_err_ps was 34.5 ps at tt (90 ns run) and 26.9 ps at slow (130 ns run), against the
lock rows' 20 ps (scratch runs of benches/loop.py's deck at signoff's headers, 2 ps step;
doc/datasheet.md, "Whole loop"). The transient is smooth, no slip, and every fb period is
counted; fout_err_ppm is -27 / +98 ppm.

Cause: the start's control voltage came from the regulator-and-ring deck of benches/vco.py,
run at its own 5 ps largest step, while the whole deck runs at 2 ps, and trap's step moves a
ring's frequency. The same deck at tt, band 6, vctrl 0.3988 V (vco.freq, scratch runs at
signoff's tt header, run folders beside each other): 3.99951 GHz at 5 ps, 4.00626 GHz at 2 ps,
4.00741 GHz at 1 ps. The 0.17 % between 5 and 2 ps is the 0.16 % seen in the loop (the loop
moved vctrl from 0.39885 to 0.39824 V at tt, 0.3956 to 0.3951 V at slow). The phase error that
this slew leaves drains through the filter's integral path, R·C1 = 200 ns at tt and 288 ns at
slow, so at the end of the run it was still -31 ps (tt) and -27 ps (slow). The first loop met
tt only because its pre-runs trimmed vctrl in the whole deck to 0.03 %. (Whether the divider
buffer's load or the bias differ as well between the decks was not isolated; the step alone
accounts for the offset.)

Fix: the loop bench fits the start's control voltage with decks at the lock run's own step
(2 ps); and, since a whole transistor run that settles takes about 50 minutes a corner, the
bench uses the specification's two-run form (doc/notes/loop-two-run.md): a settling run with a
behavioural oscillator and dividers fitted at the corner, and ten cycles on transistors started
in lock.
