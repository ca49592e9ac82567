# Wake bench: the standby operating point at fast

Failure: `signoff sim signoff/mulvane.toml wake --corner fast` (commit 560b5ec) stopped at its
standby part: the operating point of the parked top deck failed ("Dynamic gmin stepping failed",
"source stepping failed", then "Timestep too small; trouble with node ref_b" in the transient
op), so no wake row got a value at fast.

Cause: the standby deck was built with no shunt resistance (rshunt=None), although its own
comment asked for one. Parked, the dividers' TSPC nodes are held by nothing but off devices, and
the OSDI devices add no gmin, so at -40 °C (the least leakage) the operating point is singular:
the same cause as the divider bench's and the preset bench's fast operating points
(doc/notes/div-op-floating-nodes.md, preset-fast-timestep.md).

Fix: the standby operating point takes rshunt = 1 TOhm (1 pA/V on each node), as the preset
bench's standby point does. On some 500 nodes below 0.74 V it adds under 1 nA to the supply
current against microamperes, and 0.4 pA at vctrl against a leakage of about 0.8 nA.
