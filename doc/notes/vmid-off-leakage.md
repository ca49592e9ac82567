# vmid: off transmission gate leaked into vctrl

What failed: the first vmid (divider switched at both ends, NMOS + PMOS transmission gate to
the output) leaked 63 nA into the output node at slow with preset = 0 and the output held at
0.38 V (.op, /tmp/reg/vmo.sp). The standby budget for all leakage into vctrl is 5 nA.

Cause: with both divider switches off, the divider's middle node floated up to 0.61 V on the
top switch's leakage; the PMOS half of the gate then had only 0.06 V of reverse gate drive.

Fix: the middle node is grounded while preset = 0 (Npd_mid), and the gate is a PMOS alone,
at 2x L. Its gate at vdd then sits >= 0.16 V above both terminals. Leakage out of vctrl at
slow (256-fin gate, L = 42 nm): 4.7 nA at 0.50 V, 0.24 nA at 0.40 V, 0.007 nA at 0.30 V (.op
with the output held by a source); vdd draws 118 nA of switch leakage. At the top of the window
this alone nearly fills the 5 nA budget; a longer gate would cut it at the cost of output
resistance (790 Ohm at slow now, limit 1 kOhm).
