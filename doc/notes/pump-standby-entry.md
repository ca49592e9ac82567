# pump: the standby entry at -40 C

What failed: the pump bench's standby deck (cp_en falls at 5 ns, the detector's reset at 10
ns, the bias off at 20 ns, then 10 us of leakage) stopped at cold_slow (`signoff sim
signoff/mulvane.toml pump --corner slow --at temp=-40`, The crossings) with "timestep too
small" at 20 ns on the reference driver's node. With the pump's standby parks in (note "cp:
floating nodes of the disabled pump at -40 C") it then also stopped at fast, 20.2 ns in, on
ref_b (signoff sim signoff/mulvane.toml pump --corner fast, 2026-12-21, on f9ae33a).

Cause: not the standby point (its operating point now runs without a shunt at every corner)
but the bias's turn-off edge under trap. Scratch copies of the fast and cold_slow standby
decks, cut to 200 ns (2026-12-21): at 20 ns the bias falls, ib sinks from 0.38 V, the pump's
bias detector flips (bo rises, bon falls) with the sources still half on, and the standby
clamps and parks take su, sd and the amplifiers' nodes to their rails within 0.4 ns; trap
stops on the reference driver's static node in that step. The original pump (no parks)
stopped the same way at cold_slow, 20.4 ns; with the parks, parking the replica branch at vss
made fast stop too (removing that one park let fast run; parking it at vdd instead ran at
fast but not at cold_slow); weaker standby clamps (L = 168 nm) ran cold_slow but not fast.
Under gear the fast and cold_slow decks of both of those variants ran
through, and so did the original pump's at cold_slow.

Fix: the standby deck runs under gear (benches/pump.py, standby); the others stay on trap.
The replica branch's parks went to vdd (analog/cp.sp), the standby clamps stay at 21 nm.
The deck measures a leakage over 10 us at a 5 ns largest step, where gear's damping is of no
weight. The pump bench's standby figures with it (signoff sim signoff/mulvane.toml pump
--corner C, 2026-12-21, on 09def9e): leak_na 0.576 / 0.894 / 0.729 / 0.390 and droop_mv
0.0547 / 0.0685 / 0.0888 / 0.0281 at tt / slow / fast / cold_slow (`--corner slow --at
temp=-40`), every run through to 10.05 us; spur and flags met at all four (note "cp: the
down-current servo wound its trim in a held dn pulse").
