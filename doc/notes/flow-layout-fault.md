# flow: the layout fault, run on patched copies

Not a failure of the design: the record of the planted layout fault's runs.

The patch (tests/faults/layout_crossing_bound_ns.patch, the fault fault_layout) writes the
bound on the fb -> ref crossing in flow/constraint.sdc as 1.0, a time in ns, where the SDC's
unit is the ps of the asap7 Liberty. It was applied with `git apply` to a copy of the commit
in a scratch folder, and the flow bench run there (`signoff sim signoff/mulvane.toml flow`,
2026-12-22); signoff exited 1 both times.

| figure | patched 2be5610 | clean 2be5610 | patched 0a609d2 | clean 0a609d2 |
|---|---|---|---|---|
| setup slack, slow | -0.103 ns: slack_setup_slow missed | 0.897 ns | -0.103 ns: missed | 0.882 ns |
| setup slack, fast | -0.050 ns: slack_setup_fast missed | 0.949 ns | -0.050 ns: missed | 0.941 ns |
| hold slack, slow / fast | 0.094 / 0.049 ns | 0.094 / 0.050 ns | 0.042 / 0.021 ns | 0.041 / 0.021 ns |
| derate, route violations | 5 %, 0 | 5 %, 0 | 5 %, 0 | 5 %, 0 |
| cells | 1527 | 1534 | 1344 | 1340 |
| CPU | 382.7 s | 391.5 s | 320.5 s | 350.9 s |

On the copy of 0a609d2 the worst path at slow is bin_fb[7] (the Gray count's top bit) to
s1[7]: 84 ps of arrival against a required time of -19 ps (the 1 ps bound less the
flip-flop's setup). The flow's repair after the clock tree found the 8 crossing endpoints
violated and could not mend them ("Unable to repair all setup violations"), as no cell meets
1 ps.
