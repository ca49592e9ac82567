# cp: floating nodes of the disabled pump at -40 C (standby operating points)

What failed: at the cold_slow crossing (`signoff sim signoff/mulvane.toml pump --corner slow
--at temp=-40`, and the same for preset) the pump bench's standby deck stopped with "timestep
too small" and the preset bench's settle deck stopped in its operating point; at fast the
preset bench needed a 1e11 shunt on every node for its leak and droop points, and a 1e12 shunt
and a 0.1 ns rerun for its settle run (The crossings: each block's shortest bench at crossed
corners; Preset bench: "Timestep too small" at fast on a kit driver's static node).

Cause: in standby (en = 0, the bias off, ib ~0 V) the pump's three amplifiers have no tail
current, and their loads, tails and outputs (pg, aa, at, ba, bt, dm), the replica branch (rx,
rp, rn), the enable paths' middle nodes (ue, de) and the gate stacks' series nodes (nv_m, nd_m,
gv_m, gd_m) touch only off devices. At -40 C those devices conduct femtoamperes, so each such
node is set by a ratio of leakages: an ill-conditioned point whose Newton solve depends on
small changes elsewhere.

Fix (analog/cp.sp, "standby parks"): a 1-fin device on each such node, on only in standby
(gate bo or bon, from the pump's bias detector) or while disabled (gate en, for the gate
stacks), taking the node to the rail at which every device on it is off: the amplifiers'
loads, tails and outputs and the replica branch to vdd (their inputs are then off whatever
vctrl is), the dummy cluster to vss, the servo's tg to vss (the trim off), the series nodes
to vdd. (The replica branch first went to vss: the standby point was as good, but the pump
bench's standby deck then stopped at fast on the bias's turn-off edge; see the note "pump: the
standby entry at -40 C".) No park joins an on device to the other rail, so neither state draws static current: the
preset bench's standby leak deck, copied with the parks in (the pump of 09def9e) and no
shunt (scratch .op, 2026-12-21), drew 103.9 nA from vdd at tt and 3.38 uA at slow (102.9 nA
and 3.33 uA with the pump before the parks, both with the 1e11 shunt the bench then carried),
and its operating point ran without any shunt at tt, slow, fast and cold_slow; the current out
of vctrl into the pump was 4.7 / 32.5 / 6.0 / 3.3 pA there.

What was tried and dropped: parking vmid as well. vmid is the outer end of the filter's
stacked vmid gate, whose middle node floats by design near vctrl's side; held at a rail it
drags that middle node with it and the inner gate leaks. The same scratch leak deck gave 10.8
nA out of vctrl at tt and 195 nA at slow with vmid held at vss (against 0.51 and 0.79 nA), and
-9.0 nA at tt, -272 nA at slow with vmid at vdd. vmid stays unparked: it floats at 0.19 V at
tt, 0.18 V at cold_slow, 0.31 V at slow (same decks), between the pass gate's leakage to the grounded
divider node and the stack's, and its point ran without a shunt at every corner tried.

Bench figures after the fix: see the preset and pump rows in The crossings (cold_slow) and
the preset bench's note.
