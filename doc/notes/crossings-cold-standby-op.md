# Crossings: the preset bench's standby point at ss -40 C fails again

Seen: `signoff sim signoff/mulvane.toml preset --corner slow --at temp=-40` (crossing cold_slow)
on d814354's tree (2026-12-23): the leak deck's operating point fails (dynamic and true gmin
stepping, source stepping and the transient op all fail; "Timestep too small"), so preset_path,
settle, leak, droop and bypass_open get no value there, and the model bench at cold_slow stops
in the same deck (leak_rshunt). On ccf418c the same command met every row (leak 0.344 nA).

Cause, as far as bisected: scratch trees of the present head with ccf418c's vmid.sp alone, and
with ccf418c's lpf.sp alone, both fail the same way; so each of the two changes (vmid's diode
pair, the bypass gate's own nodes) tips the deck's standby point, which is ill-conditioned at
-40 C (the disabled pump's and vmid's nodes held by leakage: doc/notes/preset-fast-timestep.md).
A 1-fin pull-down on the diode pair's inner node (scratch) did not mend it. Not mended; the
three corners and the other crossings run (preset bench met at tt, slow, fast, hot_fast_low,
rc_fast and rc_slow).

Fix: not yet. Next: print every node of the failing point against ccf418c's, as the note above
did for the fast leak deck, and give the floating node a held level or the deck the droop run's
shunt.
