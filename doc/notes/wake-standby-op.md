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

Tried: the standby operating point takes rshunt = 1 TOhm (1 pA/V on each node), as the preset
bench's standby point does (on some 500 nodes below 0.74 V it adds under 1 nA to the supply
current, and 0.4 pA at vctrl against a leakage of about 0.8 nA). Rerun at fast on that commit:
the operating point still fails the same way (gmin and source stepping, then the transient op
stops). Open: the wake rows at fast are not measured (signoff/pending). Next to try: the loop
bench's 10 GOhm shunt (100 pA/V; its deck, parked the same way, finds its operating point at
fast), with the shunt's own current at vctrl taken out of the leakage figure.
