# pump bench: "Timestep too small" when the pump first switches

What failed: a deck of bias + pfd + cp + lpf with the filter started by `.ic` aborted with
"Timestep too small" at the first up or dn edge (1.04 ns, tt), naming a node of the kit
inverter that drives ref. The same deck with the kit inverters replaced by plain inverters
aborted too (at 1.2 ns), and it ran without the pump, or without `.ic`. A tighter charge
tolerance let it through: chgtol = 1e-16 passed with a 10 ps largest step but not with 0.5 ns;
chgtol = 1e-17 passed at 0.1, 0.2 ns and 10 ps.

Cause: ngspice's time-step control with the 100 pF filter charged by `.ic` next to fF nodes
that switch; with the default chgtol (1e-14 C) the step before the edge is too long for the
Newton iteration at the edge. Not a circuit fault: the same edges pass with a short step.

Fix: the pump bench runs `.option method=trap chgtol=1e-17`, the held-pump ramps and the
standby run with a 0.2 ns largest step and the pulse runs with 5 to 10 ps. Also met while
writing the bench: `wrdata f -i(a) -i(b)` is read as one expression (a minus), so vectors are
written without a leading sign.

Also: at fast (-40 C) the operating point of every pump deck failed (gmin and source stepping,
then NaN), with or without the pump, at any .ic of vctrl from 0.19 to 0.635 V; the fall-back
pseudo-transient then drops the .ic. At tt, a deck with cp_en = 0 failed the same way at
vctrl = 0.40 V (vctrl started at 0.249 V instead, standby run). Cause: nodes that only off
devices touch (vctrl, c1, the filter's preset stack, vmid off) have conductances of 1e-15 S
and below when cold. Fix: `.option itl1=500 rshunt=1e11` (100 GOhm from each node to ground:
8 pA on vctrl and c1 at 0.40 V, inside the leakage figure) - 5 of 5 .ic values then passed at
fast - and the bench fails a run whose vctrl does not start at its .ic.
