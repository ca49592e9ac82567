# loop bench: the two-run form, and what it took

What failed: the whole transistor deck that settles a 150 ps phase step ran 130 ns at a 2 ps
largest step, 2320 s of CPU at tt and 2088 s at slow for the deck alone, 3088 and 2776 s for
the bench (whole run of .ci/run on 560b5ec), against a 30-minute budget a corner (design review
R18), and `make` (the loop at tt) ran past its 20 minutes. It also missed the lock rows at tt
and slow, because its start was off in frequency (doc/notes/loop-start-frequency.md).

Fix: the specification's two-run form (benches/loop.py's text). A settling run with the
detector, pump, filter, vmid and bias as transistors and the oscillator and dividers behavioural
(fitted in the same bench at the same corner), started as after a wake with the 150 ps step;
and ten reference cycles of the whole transistor deck started in lock, run beside it.

Failures met while building it:

1. A behavioural oscillator at 4 GHz (XSPICE d_osc counted by d_fdiv) held the settling run's
   step near 2 ps: every ring edge is an event, and the analog solver restarts its step at
   each. 60 ns took 117 s of CPU (scratch run at tt). Fix: the oscillator runs at f(vctrl)/16
   and stands for the ring and the dividers together; its phase is set from the same count
   the model uses (first_fb: the first ring edge after the dividers' release, fb on the 16th),
   and fb is gated off until half an fb period before that edge.
2. d_osc's rise_delay and fall_delay do not move its output edges (a scratch deck with a
   constant control: edges where the phase alone puts them, 72.5 ps of rise_delay absent).
   Fix: the dividers' delay sits in the d_and gate after it, whose delays do act.
3. Without chgtol = 1e-17 the settling run stopped with "timestep too small" just after the
   first fb edge (20.4 ns, tt; no cause recorded by ngspice). With the lock run's options it
   runs through: 200 ns in 308 s of CPU (scratch rerun of the bench's deck at tt).
4. The lock run was first started in lock by placing the reference's edges where the first fb
   edge falls as the model counts it (the ring's start from fit_start at the lock run's step,
   the dividers' delay, the controls' delay). At tt the first comparison came out at +9.0 ps
   instead of 0, the count's error; the loop pulled it to -4.9 ps over the ten cycles, and
   fout_err_ppm saw that pull: +344 ppm against the row's 500 (scratch analysis of the bench's
   run at tt). Fix: a short run of the same deck past its first fb edge (about 17 ns, beside
   the other fits) gives the place of the reference's edges; before that edge the reference's
   phase moves nothing in the deck but the detector, whose pump is off.
5. Started at the fits' 4.0 GHz point, the whole deck's ring does not run at 4.0 GHz: its
   dividers, pump and bias load it otherwise than the fits' deck (whose divider buffer drives
   a 2 fF stand-in). The short run measured +473 / -208 / +265 ppm at tt / slow / fast (runs of
   the bench on b5d841c), and the lock run at slow, started at the point corrected by -208
   ppm, still drifted to 16.6 ps and -413 ppm: the ring's frequency overshoots for about 7 ns
   after its start at slow (2 ns windows of outp from 3 ns after release: +2000, -500, -800,
   then -600 ppm steady), and the short run had counted it from 3 ns. Fix: the short run goes
   on to 16 ns and counts from 8 ns after the release.
6. In the whole run on de63a9d (after the dividers' release was retimed) the short run read
   +1830 ppm at tt where the lock run then drifted from +4.3 to -28.1 ps (fout_err_ppm -584,
   over the row's 500): the short run had the pump on from edge 3, as the lock run does, and
   its first correction (fb 165 ps late) moved the ring inside the counted window. Fix: the
   short run keeps the pump off. In the same run the settling run's first error at tt was
   283 ps (the retimed release counts from one ring period later at that phase) and 200 ns
   left 18.5 ps against the lock rows' 20: the settling run now runs 320 ns, still inside the
   lock run's time beside it.
