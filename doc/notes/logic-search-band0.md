# The band search never tried band 0

Seen: the window-margin row missed at tt, N = 12 (the datasheet's window-margin table and its
run): band 0 ran 3.32 GHz at vmid, above the 3.0 GHz target, but the search (4, 4 -+ 2, -+ 1)
ended on band 1, which locked 55 mV below vmid and fell to 0.315 V at 125 C with the band held.

Cause: three trials reach bands 1 to 7 only; when bands 4, 2 and 1 all counted 64 or more, the
pick was band 1 whatever band 0 would have counted.

Fix: a fourth trial, band 0, only on that path (rtl/mulvane_search.sv `to_band0`, the model's
band_search_pick, benches/model.py coldstart_sched); the pick rule is unchanged. The cold start
grows by one trial, 70 periods (280 ns), on that path only (doc/logic.md, "The band search").

Run: `signoff sim signoff/mulvane.toml logic --corner tt`: 25 cases, 0 failures, with the
planted four-trial cases coldstart_n12_band0_fast / _band0_slow and the directed
search_band0_fast / _band0_slow / search_band1_slow_three_trials.
