# jitter: the model bench at slow stopped in the ISF fit on the final netlists

What failed: the model bench at slow (`signoff sim signoff/mulvane.toml model --corner slow`,
commit 7d49b64, the ring width-scaled by 4) called estimate() at band 7, vctrl 0.3954 V,
Kvco 6.02 GHz/V and stopped with "edge series 0 skips or repeats a cycle", so rj_ps was not
printed and the slow run failed.

Cause: that commit held the estimate as it stood before its fit was mended for the scaled ring
(model/jitter.py identical to commit 8f7f706): the kicked part began at 3 ns, a kick every 3
cycles with one or two edges of a kind in each reading window, the period from four unkicked
cycles and a quadratic drift, and each edge's cycle number taken as round((e - e0) / p) against
that one period over the whole 360-cycle run. The scaled ring draws 240 uA, and its period still
moves by a few tenths of a picosecond after 3 ns (design note "the width-scaled ring's start drift broke the ISF fit"): 0.3 ps of
249.5 ps over 360 cycles is 0.43 cycle, and the kicks' own shifts add up on top, so the count
slides past a quarter cycle and the check refuses the series (first series 0, p0 rising). The mend (kicked part from
6 ns, a kick every 4 cycles so each reading window holds the period, cubic drift, cycles counted
edge to edge, the unkicked window ending before the first kick) reached the main line in the
merge after that commit; the failure is not of the final ring. Reproduced: the kicked run and
fit of commit 8f7f706's estimate, on the main line's netlists (commit 0af18e1) at slow, band 7,
vctrl 0.3954 V (scratch command bench `signoff sim build/dev.toml jold --corner slow`), stop
with the same "edge series 0 skips or repeats a cycle".

Fix and check: on the main line as merged (commit 0af18e1), estimate() at slow with the model
bench's lock point and loop figures (scratch command bench `signoff sim build/dev.toml jfin
--corner slow`) reads every series: 0.2 fC kicks over 0.1 fC 0.967 (limit 5 %), fit residual
5.4 fs rms, ring 4.0036 GHz (0.09 % off N fref, limit 0.5 %), rj_ps 3.12 (jitter document, "Figures at slow").
None of the checks was changed. Two tests now hold that a real fault still fails the fit: a
kick that moves the edges by 0.4 cycle, and a repeated edge (a double crossing) in one series
(tests/test_jitter.py).

CPU: with 20 kicks a node the estimate took 1055 s at slow on a loaded machine, over the 15
minutes planned; 16 kicks a node (8 of the second size) gave rj_ps 3.1176 against 3.1223 ps and
0.984 linearity in 856 s (scratch command bench `signoff sim build/dev.toml jk16 --corner
slow`), and are the plan now. Open: the model bench at slow has not been run again.
