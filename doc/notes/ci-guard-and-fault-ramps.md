# The cosim's wall-time guard and the model fault's pump ramps (whole run on 82e2d4a)

Seen: the whole run of .ci/run on 82e2d4a (2026-12-24, fresh clone, machine otherwise idle)
ended SIGNOFF FAIL after 5463 s. (1) cosim_lock and cosim_sequence got no value: the cosim
bench started 28 minutes in, behind the 26 runs of the locked rows, and signoff stopped it at its
45-minute guard. (2) fault_circuit_model was not caught: its patched model bench gave peaking
6.398 / 5.652 dB at tt / slow but stopped at fast ("pump ramps cover fewer than 5 bins").

Cause: (1) with eight runs at once every bench read 1.5 to 1.9 times the CPU of its own runs
(datasheet, "CI budget"); the cosim's single 181.6 ns whole-PLL transient needs more than 45
minutes of wall time there. (2) the model bench's pump ramps run at a 1 ns largest step
(doc/notes/model-cpu.md); with C1 at 10p x cfac the ramp crosses a 10 mV bin in about 2 ns,
two samples, and a bin needs three.

Fix: (1) the cosim's guard 75 minutes, loop14's 45 (it took 23 of its default 30); the cut that
would let the cosim fit is still open (signoff/pending ci_budget). (2) the ramps run again at
the pump bench's 0.2 ns when fewer than five bins hold three samples (RAMP_STEP_FINE); the
design's ramps are unchanged.

Run: `signoff sim signoff/mulvane.toml model --corner fast` on a copy of 2a078bf with
tests/faults/model_c1_value.patch applied: peaking 6.902 dB against 2 (missed, as the fault
must be), the ramps rerun at 0.2 ns; tt and slow were caught in the whole run above.
