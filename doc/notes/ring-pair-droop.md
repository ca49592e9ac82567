# ring: a strong cross-coupled pair makes f fall with vring at the top of the window

What failed: ring with a 7 + 7-fin cross-coupled pair at 21 nm (main N 22 / P 24, Ro 5 k; the
balance row's attempt 2, doc/notes/ring-balance.md). The ring bench at slow
(`signoff sim build/ringwork/ring.toml ring --corner slow --out build/ringwork/out_ring2_slow`,
on a copy of the ring in build/ringwork/analog/) gave f_high_ghz 3.833 (row >= 4.0),
overlap_min_pct 4.998 (row >= 5) and Kvco below zero above 0.45 V in every band (band 7: 3.302,
3.814, 4.041, 4.031, 3.833 GHz at vctrl 0.30 to 0.50 V; kvco_min_ghz_v -2.08). Scratch decks (plain
supply on vring, band 7) showed the flattening at tt (4.61 -> 4.54 GHz, 0.40 -> 0.50 V) and fast
(5.07 -> 5.15 GHz) too.

Cause: the main inverter drives its output through Ro, so its current is capped near vring/Ro;
the pair sits on the output directly and its current grows faster than vring. Above ~0.45 V
each edge first has to beat the pair through Ro, so the stage slows as vring rises. A Kvco that
changes sign inside the window reverses the loop.

Fix: none that keeps the balance row. The pair was cut to 5 + 5 fins (attempt 3): f rises with
vctrl up to 0.45 V in every band, band 7 at slow still falls 0.7 % from 0.45 to 0.50 V
(4.633 -> 4.600 GHz), and the balance row is missed at fast (2.13 %). A 6-fin pair still fell
at slow in scratch decks (band 7: 4.474 -> 4.431 GHz, 0.40 -> 0.50 V). An 8-fin pair behind its
own series resistor (scratch, band 7): 3 kOhm kept f rising at slow (4.11 -> 4.29 GHz, 0.40 ->
0.50 V) but gave pn -3.29 % at fast; 1.5 kOhm was flat at slow (4.010 -> 4.008 GHz) with pn
-2.57 % at fast.
