# pfd: tw and the up/dn overlap off target in the first cut

What failed: first cut (scratch deck, ref and fb from kit inverters, 1 fF on each output):
tw = 114 ps at tt with eight 1-fin inverters at L = 84 nm (target ~150 ps); with L = 126 nm,
189 / 263 / 141 ps (tt / slow / fast). The up/dn overlap with ref and fb in phase was 43 /
59 / 33 ps with a NOR and three minimum inverters in the reset path: 59 ps at slow is over the
30-50 ps of the plan.

Cause: stage delay of the chosen lengths; the reset path's inverter count.

Fix: delay-line inverters at L = 105 nm: tw = 149 / 208 / 111 ps; reset path with one
inverter at L = 42 nm: overlap 37 / 50 / 29 ps (same scratch deck). The bench figures
tau_w_ps and reset_delay_ps are measured in the pump bench at each corner.
