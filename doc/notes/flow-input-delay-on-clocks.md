# flow: input delays set on the clock ports

What failed: in the first trial of the flow (ORFS by hand in a scratch folder, before the
bench existed, 2026-12-22) the clock-tree step's log warned "set_input_delay relative to a
clock defined on the same port/pin not allowed" (STA-0441) for clk and fb.

Cause: the SDC took the clocks out of the input list with Tcl's lsearch on the result of
all_inputs; those are port objects, not names, so nothing was removed and clk and fb got an
input delay against ref.

Fix: `all_inputs -no_clocks`, as the platform's example SDC does (commit 0400fcc); the bench's
clock-tree log has no STA-0441 since.
