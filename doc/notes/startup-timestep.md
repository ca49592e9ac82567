# start-up bench: "timestep too small" on the reference driver in the held run from 0 V

What failed: the first run of benches/startup.py (the top deck from every node at 0 V, `uic`,
the preset phase to just before the ring's release), `signoff sim signoff/mulvane.toml startup
--corner tt`. With the top deck's options (trap, chgtol 1e-17, itl1 500, rshunt 1e10) and a
100 ps largest step it stopped with "Timestep too small; time = 3.38e-09 ... trouble with node
xref_d1.n_m0_d", the internal drain of the first kit inverter of the bench's reference driver
(the node of design review R12). Scratch variants of the same deck (60 to 200 ns, tt):

| variant                                                   | result                       |
|-----------------------------------------------------------|------------------------------|
| trap, rshunt 1e10, ref running, tstep 100 ps              | stops at 3.38 ns             |
| trap, no rshunt, ref running                              | runs 60 ns, 67 s CPU         |
| gear chgtol 1e-16, rshunt 1e10, ref running               | runs 60 ns, 54 s CPU         |
| trap reltol 1e-4, rshunt 1e10, ref running                | runs 60 ns, 183 s CPU        |
| ref held low, tstep 500 ps (trap or gear, with or without rshunt) | stops at the initial time point |
| ref held low, tstep 1 ps, largest step 500 ps, trap       | stops at 2.94 ns             |
| ref held low, tstep 1 ps, largest step 500 ps, trap reltol 1e-4 | runs 200 ns, 23 s CPU (gear: 22 s) |

Cause: a tolerance failure on a static node near 0 V (the reference driver's input held low),
as in doc/notes/ring-fast-timestep.md, not a circuit fault; a long first step from 0 V makes
it worse. Separately, with ref running through the preset the first run costs about 4 s of CPU
a reference cycle (a first attempt ran 9 minutes of CPU and was stopped): the edges of ref,
which reach only the detector held in reset, set the step, not the preset.

Fix: the first run holds ref low (it starts in the second run, 1 ns before edge 252), starts
with a 1 ps step and a 100 ps largest step, and runs trap with reltol 1e-4. That option is only
for runs from 0 V: from an operating point with reltol 1e-4 and .ic on vctrl the operating
point came out as nan (the wake bench's first held run), as in doc/notes/loop-timestep.md, so
runs that start from an operating point keep the top deck's options, without rshunt (the .ic
on vctrl, or on every node in a second run, gives the operating point).
