# Preset bench: "Timestep too small" at fast on a kit driver's static node

What failed: at fast, the preset bench's settle run (trap or gear, 1 ns largest step) stopped
with "Timestep too small ... trouble with node xpreset_d1.n_m0_d" at 11 to 106 ns, long after
the preset pin had switched; its droop run (standby, vctrl started at 0.40 V by .ic) failed
its transient operating point on the same node. tt and slow ran.

Cause: a tolerance failure on an internal drain of the first kit inverter of the preset pin's
driver, static at the time, at -40 C (the same node kind as in doc/notes/ring-fast-timestep.md).
Gear with reltol 1e-4, a larger driver (INVx4), itl1 = 500 and rshunt 1e11 with trap all
still stopped (scratch copies of the fast decks).

Fix, numerical only: the droop run sets rshunt = 1e12 (0.4 pA at 0.40 V, a thousandth of
the leakage it measures). The settle run first took a 0.5 ns largest step (0.2 ns also ran,
at three times the CPU); after the width-scaled ring came in it stopped again at fast at
0.5 ns (106 ns, same node), and with rshunt = 1e12 as well it runs through (100 s of CPU on a
scratch copy of the fast deck). Both transients now carry rshunt = 1e12. With the scaled ring
the standby leak operating point at fast failed too (gmin and source stepping, then the
pseudo-transient, "ngspice exited 1"): it carries rshunt = 1e12 as well (about 0.4 pA a node at
0.40 V, against 0.5 to 0.8 nA measured). The path and open operating points (preset or the
regulator on) run without it. Check: the droop it gives agrees with leak x 10 us / (C1 + C2):
0.084 mV against 0.68 nA x 10 us / 82 pF = 0.083 mV at fast.

Then, with the width-scaled ring and rshunt = 1e12 on the leak point, the fast run stopped
in the droop transient (its operating point: gmin and source stepping, then "Transient op
failed, timestep too small"). A scratch copy of that fast droop deck with rshunt = 1e11 runs
through (8.5 s of CPU) and gives 0.090 mV over 10 us (the leak point of the same run: 0.684 nA,
so 0.083 mV without the shunts' own ~4 pA a node). The droop run now carries rshunt = 1e11.

Again, in the whole run of .ci/run on 6bd750b: the patched copy of fault_circuit (the bypass's
PMOS gate on preset) stopped at fast in the settle deck, 105 ns in, "timestep too small" on
preset_b, the preset pin's driver node. The settle deck now reruns once at a 0.1 ns largest
step on that stop; on a patched copy at fast (signoff sim preset --corner fast) the rerun ran
through and the bench then stopped in its leak deck (gmin and source stepping, then the
pseudo-transient, "trouble with node preset_b").

Cause of the leak deck's stop, found by running that fast deck with the shunt at 1e11 and
3e11 (both run through, in 1.4 and 2.7 s of CPU; 1e12, no shunt, gmin 1e-11, abstol 1e-15,
itl1 2000 and trap all failed after 85 to 130 s) and printing every node of the two: in
standby the pump is disabled, its bias is off and vmid's gate is open, so its amplifiers'
nodes (pg, rx, dm, ba, aa, at, bt), its gate-stack nodes (nv_m 0.30 V at 1e11 against 0.58 V
at 3e11) and vmid are set only by leakage, femtoamperes at -40 C. Such an operating point is
ill-conditioned, and whether Newton finds it depends on small changes elsewhere (here the
patched bypass). The preset_b named in the log is only where the last attempt gave up. Fix,
numerical: the leak deck takes rshunt = 1e11 as the droop run does (4 pA a node at 0.40 V).
The leak it reads moved: 0.569 / 0.871 / 0.729 nA at tt / slow / fast (signoff sim preset,
one corner each, 2026-12-21), against 0.52 / 0.73 / 0.90 nA with 1e12 in the whole run on
6bd750b; the fast figure now agrees with the droop run of the same bench (0.729 nA x 10 us
/ 82 pF = 0.089 mV against 0.090 mV read). A design that parks these nodes in standby
(pull-ups on the pump's amplifier outputs) would make the point well-posed without a shunt;
it changes the pump, and is not done here.

Mended in the design: the pump's floating standby nodes are now parked at rails (analog/cp.sp,
standby parks; the note "cp: floating nodes of the disabled pump at -40 C"), and the shunts
came out: the leak, droop and settle runs carry none. The preset bench (signoff sim
signoff/mulvane.toml preset --corner C, 2026-12-21) with the pump as it stands (the netlist of
09def9e) met every row:

| corner | path | settle | leak (lpf / cp) | droop | R open |
|---|---|---|---|---|---|
| tt | 583.8 Ohm | 372.5 ns | 0.513 nA (0.514 / 0.005) | 0.0507 mV | 99.9997 % |
| slow | 827.8 Ohm | 608.7 ns | 0.814 nA (0.790 / 0.033) | 0.0681 mV | 99.997 % |
| fast | 414.0 Ohm | 218.9 ns | 0.679 nA (0.676 / 0.006) | 0.0834 mV | 100 % |
| cold_slow (`--corner slow --at temp=-40`) | 754.0 Ohm | 592.8 ns | 0.341 nA (0.339 / 0.003) | 0.0282 mV | 100 % |

The droop agrees with the leak at each corner (fast: 0.679 nA x 10 us / 82 pF = 0.083 mV
against 0.083 mV read); without the shunts' own ~4 pA a node the leak reads lower than with
them: at tt 0.513 nA against 0.569 nA from the same bench on 142721d, before the parks.

The 0.1 ns rerun of the settle run stays. With an earlier cut of the parks (f9ae33a) the clean
decks ran through at every corner without it (figures within 0.1 ns, 0.3 pA and 0.5 uV of
these), but the patched copy of fault_circuit (the planted slip applied to a scratch copy) stopped at fast in the settle deck, 114 ns in, "timestep too small" on preset_b;
with the pump as it stands the clean fast deck stops there too (113.9 ns) and the rerun at
0.1 ns carries it (the fast figures above come from it: 372 s of CPU against 118 s). The node
is the preset pin's kit driver, static by then, as before the parks: the parks made the
standby points well posed, not that step.

Whole run of .ci/run on 5c78248 (2026-12-21): the preset bench at fast did not finish within
its 10 minutes of wall time (signoff's time-out; every preset row at fast read no value, so the
run ended in FAIL). Alone, the same bench at fast ran through in 332.5 s of CPU (`signoff sim
signoff/mulvane.toml preset --corner fast` on 5c78248, figures as before: path 414.0 Ohm,
settle 218.9 ns, leak 0.678 nA, droop 0.083 mV, R open 99.999 %); in the whole run it shared the
machine with the wake, start-up and mismatch benches. The stop's cost (the 0.1 ns rerun) is
what grew: the settle deck with rshunt = 1e12 put back stops there too (scratch run at fast,
stopped by hand in its rerun). The bench's time-out is now 20 minutes; the stop itself (the
preset pin's driver node at the bias's turn-on, with the pump's parks) is not mended.
