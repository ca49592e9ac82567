# Wake bench: the standby operating point at fast

Failure: `signoff sim signoff/mulvane.toml wake --corner fast` (commit 560b5ec) stopped at its
standby part: the operating point of the parked top deck failed ("Dynamic gmin stepping failed",
"source stepping failed", then "Timestep too small; trouble with node ref_b" in the transient
op), so no wake row got a value at fast.

First try: the standby operating point took rshunt = 1 TOhm (1 pA/V on each node), as the
preset bench's standby point does. Rerun at fast: it failed the same way.

Cause, found on scratch copies of the fast standby deck of commit e0025e4 (run one by one, each
`ngspice -b` with a guard of 90 to 300 s):
- rshunt 1 TOhm and 100 GOhm: gmin stepping, source stepping and the transient op all fail
  (the transient op still running after 150 s), also with `pivtol = 1e-20`, with `abstol =
  1e-15`, and from a `.nodeset` of every node at the 10 GOhm solution;
- rshunt 10 GOhm, 5 GOhm and 3.3 GOhm: dynamic gmin stepping converges in about 9 s;
- 10 GOhm on every node except one block's nodes, 1 TOhm on those: fails when the block left at
  1 TOhm is the pump, the detector, or the dividers (the others were not tried).
Parked at -40 °C, the pump (bias off: its tails, amplifier and replica nodes), the detector and
the dividers hold nodes that sit between devices that are all off. Their leakage conductance
is far under 1 pA/V, and the OSDI devices add no gmin, so the operating point is as good as
singular: a numerical cause, not a circuit fault (the nodes are held by their capacitance in
the nanoseconds that matter, and by leakage after that).

The shunt that makes the point solvable is not negligible at fast: with 10 GOhm the supply
current was 46.25 nA and with 3.3 GOhm 125.2 nA, almost all of it the shunts' own current, and
vctrl's leakage moved from 1.356 to 2.271 nA (the shunts pull the pump's idle nodes, and with
them the leakage of the gates on vctrl). Each figure is, though, a straight line in the shunt's
conductance: 46.25 / 85.74 / 125.2 nA at 100 / 200 / 300 pA/V (vctrl: 1.356 / 1.817 / 2.271 nA).

Fix (benches/wake.py, standby(); options only, the cause being numerical): the standby point is
solved at rshunt 10, 5 and 3.3 GOhm, and each figure is the least-squares line's value at zero
conductance; the line's worst misfit is printed (standby_fit_pct) and the bench fails above 2 %
of the figure. At fast (`signoff sim signoff/mulvane.toml wake --corner fast`, this revision):
standby 6.80 nA, vctrl leakage 0.90 nA, misfit 0.10 %.

Then the wake transients' first run stopped at fast at its initial time point ("Timestep too
small; initial timepoint: trouble with node ref_b", ngspice exit 1): it starts from the same
parked state, with no shunt. Fix, numerical as above: both runs of each wake case carry
rshunt = 10 GOhm, as the loop bench's parked deck does (43 pA out of vctrl at 0.43 V, 0.03 mV on
C1 + C2 over a case). The start-up bench, which starts from 0 V with uic and ran at fast
without a shunt, keeps none.

With the shunt the operating point converged, and trap then stopped 6.7 ns into the held run
("Timestep too small ... trouble with node ref_b": the reference driver's first inverter output,
static at vdd with ref low, while the regulator woke on reg_en), the stop the loop bench met on
the same driver (design review R12). Fix, numerical: when trap stops in the held run, the held
run is run once more in gear (benches/wake.py, OPT_HELD_GEAR). The ring is held all through the
held run, so gear's damping, which moves a running ring's frequency (R12), has nothing to act
on; every edge the bench measures is in the second run, in trap. At fast the gear held run went
to its end (83 s of wall time).
