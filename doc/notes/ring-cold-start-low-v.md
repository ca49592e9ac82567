# ring: slow start at the window's floor when cold (coupled-input cell)

Seen: the ring bench at the crossing ss, -40 C (`signoff sim signoff/mulvane.toml ring balance
--corner slow --at temp=-40 -j 2 --out build/cross2/cold_slow`, Ro 1.7 k) failed: "f_v300_b0:
ring not running (0 edges of outp after settling)" in a 24 ns run. At ff -40 C, 0.30 V the bench
had counted too few cycles in three runs (build/ac/ring_fast).

Cause: the main inverters' gates swing about 0.8 vring around the switching point, so at 0.30 V
and -40 C both devices stay near or below threshold and each stage first has to beat its
cross-coupled pair, whose gates swing rail to rail. Scratch decks (build/cellwork3 st.py, first
two rises of p0 after en): ss -40 C 0.30 V 57.8 ns to start (band 0; band 7 22.1 ns, then
0.47 GHz), 0.32 V 11.1 ns, 0.35 V 4.1 ns; ff -40 C 0.30 V 9.7 ns; 0.5 to 0.7 ns at 0.40 V; the
cell before started in 0.5 to 0.7 ns everywhere. Cc 60 / 80 fF did not shorten it (30.9 / 35.2 ns).

Fix (bench): benches/vco.py counts the last edges of a run and, when a run has no edges yet,
runs again twice as long; a third run without edges still fails. The slow start itself stays:
it is at the floor of the window: the search runs at vmid (0.448 / 0.469 V at ss / ff -40 C)
and the locks sit at 0.36 V or above there (ring bench), where the start takes 0.4 to 1.6 ns;
recorded in the datasheet.
