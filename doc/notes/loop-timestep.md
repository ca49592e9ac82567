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
