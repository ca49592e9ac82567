# jitter: the width-scaled ring's start drift broke the ISF fit

What failed: the estimate on a preview of the ring width-scaled by 4 (the ring branch's cells
as they stood, through a scratch netlist; slow, band 7, vctrl 0.3960 V, scratch command bench
`signoff sim build/dev.toml j4 --corner slow`) stopped with "edge series 0 skips or repeats a
cycle". Read again with the cycles counted edge to edge, the same waveforms gave an ISF whose
0.2 fC kicks came to 0.81 of the 0.1 fC ones: the linearity check (5 %) refused it, rightly.

Cause: the scaled ring draws 234 uA; after its start at 0.1 ns its period still moved from
249.21 to 249.55 ps between 3 and 6 ns. The fit took the period from four unkicked cycles at
3 ns and a quadratic drift, with one or two edges of each kind in each 0.8 to 1.8-cycle
reading window, so the drift's error came out as a step per kick that does not scale with the
kick: a constant added to the ISF. An edge falling inside the first kick could also be read as
unkicked.

Fix: the kicked part starts at 6 ns; a kick every 4 cycles (20 a node, 10 of the second size,
so the run is no longer), so each reading window holds two edges of every kind and tells the
period from the steps; the drift is cubic; cycles are counted edge to edge; the unkicked
window ends before the first kick begins. A synthetic test with 16 edge kinds, a kick every 4
cycles and a drifting period recovers every step to 10 fs (tests/test_jitter.py). The ring
as built and the preview were then run again end to end (doc/jitter.md).
