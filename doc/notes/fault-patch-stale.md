# Faults: the planted bypass-gate patch no longer applied to the filter

Seen: the whole run of .ci/run on d814354 (2026-12-23) ended SIGNOFF FAIL: faults ERROR, 3 of 4
items, "fault_circuit: patch exited with 1: 1 out of 1 hunk FAILED" on analog/lpf.sp; spec was
OPEN with every failure on signoff/pending.

Cause: the R bypass gate moved between nodes of its own (bv, by; design review R39) in
fe8b252, so the patch's context lines (Nby_p between vctrl and c1) were gone. The test bug
itself was still meaningful; only its text was stale.

Fix: tests/faults/circuit_bypass_gate.patch written against the filter as it is (the PMOS
half's gate on preset instead of presetb), its first lines still saying it is a deliberate test
bug (f5bda7d).

Run: `signoff run signoff/mulvane.toml --only faults` in a fresh clone of f5bda7d (2026-12-23): each patched copy's run ended with its row failing: fault_circuit preset_bypass_open 4.57 to 5.45 % at the three corners (99 to 101), fault_circuit_model peaking 5.97 to 6.66 dB (2), fault_logic logic_bench 1 (0), fault_layout slack_setup_slow -0.103 ns (0). The command then ran the clean rows of the whole specification on two cores for its comparison, which would have taken hours; it was stopped there, so no faults verdict was printed.
