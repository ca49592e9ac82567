# cp: the pump's currents restarted from the rails at each wake

What failed (design review R23): in standby the pump parked its servo's trim at a rail, and
the replica loop's gate pg at vdd, so at each wake both slewed back from there: the
replica amplifier's 5 uA into Cc (1 pF) and the servo's 2.5 uA into Ct (1 pF). An earlier
try at holding the trim (the park removed, tg left on Ct behind its open switches) stopped
the preset bench's settle deck at fast, in its 0.1 ns rerun too (signoff sim preset --corner
fast, 2026-12-21), so the park stayed.

Measured with the pump bench's wake case (benches/pump.py, wake_trim: detector in reset, cp_en
off, the bias off for 10 us, the bias on and cp_en 56 ns later as the logic's wake order; the
up source's and the down sink's device currents, averaged over a reference period, until
each stays within 5 % of its value before standby), on the pump with the trim on the up side
and both parks (26ac04a's pump with b76fce4's deck, 0.2 ns largest step; scratch runs of the
bench's deck, 2026-12-22):

| corner | up source back within 5 % | down sink back within 5 % |
|---|---|---|
| tt | 164.7 ns | 152.9 ns |
| slow | no figure: the deck stopped at the wake ("timestep too small" on the detector's ldn, in both orders) | - |
| fast | 108.4 ns | 103.9 ns |

(cp_en comes 56 ns after the bias, so at tt the pump ran its first ~110 ns at part current.)

The down sink waits for the up side: until the up current is back, the dummy node (which
carries both) is pulled low, and the sink's drain with it.

Fix (analog/cp.sp, 3e5e399): the up sources (Nup_cs and the trim Nut) reach su through a
32-fin PMOS, Nus, that opens with the bias (gate bo), so the sources need not be off in
standby; pg then holds on Cc (its park became the park of the new switch node ts2), and tg
holds on Ct behind an NMOS switch, Nsb (gate bon), that isolates it from the servo in
standby with -tg of gate drive (a PMOS there would sit at Vgs = 0 and leak; the park of tg
became the park of the servo's output). Every node that only off devices touch is still
parked at a rail, so the standby operating point keeps its footing; tg and pg are held by
capacitors, which a transient from a running state carries and an operating point in standby
sets from the leakage alone.

The wake case on the held pump (signoff sim signoff/mulvane.toml pump --corner tt,slow,fast
-j 2, on b76fce4, 2026-12-22; figures wake_up_settle_ns, wake_dn_settle_ns):

| corner | up source back within 5 % | down sink back within 5 % |
|---|---|---|
| tt | 20.1 ns | 12.7 ns |
| slow | 87.6 ns | 33.1 ns |
| fast | 16.2 ns | 8.2 ns |

Both are back before cp_en (56 ns) at tt and fast; at slow the up source is back 32 ns after it.

At slow what is left is pg's drift over the 10 us of standby at 125 C (the replica
amplifier's off devices leak into it): the coarse half comes back at a third of its current
and the replica loop pulls it in.

Then the preset bench, whose leak, droop and settle decks start in standby (signoff sim
signoff/mulvane.toml preset, on 3e5e399, 2026-12-22): every row met at tt, slow and fast; at
fast the settle deck ran through in its first order (51.1 s of CPU for the bench), where the
pump with the parks (26ac04a) had needed its reordered rerun (198.1 s).

Cost in standby: the supply current of the bias and pump in standby (scratch operating
points, vctrl held at 0.40 V, 2026-12-22) is 390 / 14.7 / 1.5 nA at slow / tt / fast with the
held pump, against 286 / 10.3 / 1.4 nA with the parks (26ac04a) and 260 / 9.3 / 1.2 nA before
the degenerated sink (590417a): the 32-fin Nus off at Vgs = 0 with 0.665 V across it at
125 C. The row standby_current (whole PLL, wake bench, at most 10 uA) read 3.86 uA at slow
before; the wake bench was not run on this pump. The current out of vctrl did not move (0.034
nA into vctrl at slow in all three). In those standby operating points pg and tg take values
set by leakage alone (pg 0.665 / 0.691 / 0.548 V, tg 0.535 / 0.490 / 0.455 V at slow / tt /
fast), and each point converged.

Also met while measuring: the wake deck at a 1 ns largest step stopped at fast at the bias's
turn-on ("timestep too small" on vctrl, in both orders of its lines), with the parked pump as
well as with the held one (scratch runs); at 0.2 ns it runs through.
