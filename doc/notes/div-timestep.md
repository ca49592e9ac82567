# divider bench: "Timestep too small" on full-swing edges

What failed: the divider chains deck (three buffers, div2, div678, kit-inverter clock drive)
stopped with "Timestep too small ... trouble with node xrstb_d1.n_m0_d" (or xckp_d1.n_m0_d),
a kit inverter's internal drain that was static or merely switching at that time:
- tt, largest step 6.25 ps and 8.3 ps: stopped near the release (1.03 ns) or on a clock edge;
  trtol = 50, chgtol = 1e-12, reltol = 1e-4, rshunt, cshunt = 1e-19, KLU and gear each stopped
  at the same point; xmu = 0.4 or abstol = 1e-10 let one deck through and not the next.
- a deck of div2 + div678 alone, ideal sources, 6.25 ps: stopped at 2.89 ns; the same with the
  dividers at L = 21 nm instead of 20 nm ran, and so did 1 ps at 20 nm. Later decks with every
  device at 21 nm (kit inverters replaced by plain 21 nm inverters) stopped too at 8.3 ps, so
  L is not the cause; the step is.
- fast, 2.5 ps, clock drive of INVx4 cells: stopped on a clock edge (1.64 ns); INVx2 cells ran
  to 28 ns and stopped there.

Cause: when ngspice stops, every node is nan: a transistor evaluation leaves the model's range
during a Newton iteration across a fast full-swing edge taken in too long a step (the OSDI
BSIM-CMG has no voltage limiting), and shorter steps from there on cannot recover.
Not a circuit fault: the same edges run with a short step.

Fix: the dividers use L = 21 nm (the kit's default); the chains deck runs trap with a 2.5 ps
largest step and, when ngspice stops this way, once more at 1.25 ps (benches/divider.py,
TMAX); the clock drive uses INVx2 cells. With these, `signoff sim signoff/mulvane.toml
divider --corner tt` ran at 2.5 ps; at fast the 2.5 ps run stopped at 28.1 ns and the 1.25 ps
run went to its end (figures in doc/datasheet.md, Dividers).
