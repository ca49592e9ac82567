# loop bench: "timestep too small" at the ring's start, and no operating point with a preset filter

What failed, at tt (runs of benches/loop.py under `signoff sim ... loop --corner tt`):
1. With .ic on vctrl and the filter's c1 node, the operating point did not converge (gmin and
   source stepping both failed); without the .ic it converged only by source stepping.
2. Powered up from rest (`uic`), the transient stopped with "Timestep too small" about 0.34 ns
   after ring_en rose, at a 5 ps and a 4 ps largest step, with trap and with gear, with
   itl4 = 100 and with reltol = 1e-4; chgtol = 1e-17 moved the stop later but did not remove it.

Cause: (1) the held dividers' dynamic nodes float at DC, and the OSDI devices add no gmin, so
the operating point is singular (the divider's designer met the same at fast:
doc/notes/div-op-floating-nodes.md). (2) Bisecting the top level: without the two buffers the
5 ps run passes; with them it stops. The buffer's input inverters are self-biased at their
switching point (analog/buf.sp), so with the ring held they sit at a high-gain balanced point
and snap when the ring starts; at 1 ps and at 2.5 ps the run goes through.

Fix: `.option rshunt=1e10` (100 pA/V on each node; 40 pA at vctrl against a 40 µA pump) gives
the operating point, with the filter preset by .ic; the loop runs at a 2.5 ps largest step.
That doubles the loop's run time against the plan's 5 ps. The buffer's behaviour with the ring
stopped is an open item (signoff/pending, key buffer_standby).

At fast (-40 °C), the 2.5 ps run also stopped with "timestep too small" (at 1.9 ns, the ring's
start; `signoff sim signoff/mulvane.toml loop --corner fast`). On that deck, trap with
chgtol = 1e-17 and itl1 = 500 ran through, as did gear with chgtol = 1e-16; reltol = 1e-4 lost
the operating point. The loop bench now uses trap with chgtol = 1e-17 and itl1 = 500 at every
corner (the pump bench uses the same options).

With those options the fast loop's short runs went through, but its main run stopped again with
"timestep too small" 28.8 ns in (the whole sign-off run of .ci/run in a fresh clone). The rows
lock and lock_count stay pending at fast with that reason; gear with chgtol = 1e-16, which ran
the fast short run through, or a 1.25 ps step at fast, is the next thing to try.

## The fast corner's stop (design review R12): the named node was not the cause

What failed: the whole loop at fast stopped with "timestep too small" 28.8 ns in, naming
xref_d1.n_m0_d, an internal drain of the first kit inverter of the reference driver.

What the named node is: ngspice names the first node, in the matrix's order, whose Newton
iterate did not settle; when every node fails together it names the first node of the deck
that no source pins. The reference driver's lines came first. With the driver rebuilt from
plain inverters (benches/drive.py PLAIN_INV: the kit INVx2's fins and L, its extracted
capacitance lumped at the pins, no sub-nodes) the same deck stopped at the same time naming the
plain driver's output ref_b; with the driver's lines moved to the end of the deck it stopped at
the same time naming xband2_d1.n_m0_d, the next first node. (Scratch decks of the new bench,
fast, band 4, vctrl 0.4459 V, first netlists, 5 ps largest step, 1.2 to 3 ns runs.)

Where it stops: at the edges of the buffers woken from park. Each stop fell on a first edge of
the divider's buffer after buf_en (0.69 to 1.03 ns, 0.13 to 0.47 ns after buf_en at the pin),
or on a later edge of it (2.66 ns at 2.5 ps; 28.1 ns at tt at 5 ps): its output swings 0.4 V
within one 2.5 ps step into the light div2 clock pin. With that buffer parked (en tied low) the
run went through; with the output buffer parked it still stopped; with div2's clock pin tied
off it still stopped. Trap and gear stop at the same instant, and none of chgtol (default or
1e-17), reltol 3e-3, abstol 1e-10, vntol 1e-5 or 1e-7, gmin 1e-15, itl4 100, xmu 0.3 moved it
past: a Newton failure that no smaller step at that instant cures, not a truncation-error
stall. It does depend on the largest step, which sets how far the first iterate lands from the
answer on that edge: at fast the runs stopped at 5, 4 and 3 ps (within 1.1 ns) and at 2.5 ps
(2.66 ns); 1.25 ps ran a 2 ns deck through, and 2 ps and 1.6 ps ran for 21 minutes of a 160 ns
deck without stopping before those runs were ended for the new netlists.

Fix: the cause is numerical (the largest step against the divider buffer's few-ps edge), so the
bench's option changes: the largest step is 2 ps at every corner (trap, chgtol = 1e-17,
itl1 = 500, rshunt = 1e10 as before). The reference driver is kept as the plain inverter pair
(same fins and capacitance as INVx2), which is not itself the fix. The buffer is not changed
here; an edge of a few ps into a small clock pin is what the divider asks of it.

Shown by (new netlists, ring width-scaled): scratch runs of the bench's deck at 2 ps with
signoff's headers, 90 ns at tt and fast, 130 ns at slow (doc/datasheet.md, "Whole loop");
under `signoff sim ... loop --corner tt` and `--corner fast` the same 2 ps decks ran 50 minutes
of wall time without a stop before signoff's 60-minute limit ended them.
