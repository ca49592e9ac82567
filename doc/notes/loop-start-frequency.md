# loop bench: started as after a wake, the lock rows are missed by a slow drain

What failed: with the start taken from the fits alone (no trimming pre-runs, design review
R16), phase_err_ps was 34.5 ps at tt (90 ns run) and 26.9 ps at slow (130 ns run), against the
lock rows' 20 ps (scratch runs of benches/loop.py's deck at signoff's headers, 2 ps step;
doc/datasheet.md, "Whole loop"). The transient is smooth, no slip, and every fb period is
counted; fout_err_ppm is -27 / +98 ppm.

Cause: the start's control voltage comes from the regulator-and-ring deck of benches/vco.py,
whose ring runs slower than the same ring in the whole deck at the same vctrl (the decks differ
in the divider buffer's load and in what surrounds the bias and the regulator; which of these
moves it was not isolated). The loop moved vctrl from 0.39885 to 0.39824 V at tt and
from 0.3956 to 0.3951 V at slow, about 0.16 % and 0.08 % of frequency at the measured Kvco. The
phase error that this slew leaves drains through the filter's integral path, R·C1 = 200 ns at
tt and 288 ns at slow, so at the end of the run it is still -31 ps (tt) and -27 ps (slow).
The first loop met tt only because its pre-runs trimmed vctrl in the whole deck to 0.03 %.

Fix (not yet run): take the start's frequency from a deck with the whole loop's loads (the
top level with the pump off, the divider running), or run until the drain has passed (several
R·C1, far over the bench's budget), or use the specification's two-run form with the settling
run on a behavioural oscillator and dividers fitted at the corner.
