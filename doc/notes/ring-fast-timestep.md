# ring benches: "Timestep too small" at fast

What failed: `signoff sim signoff/mulvane.toml balance --corner fast` stopped in its first deck
(band 0, vctrl 0.40 V, nominal): "Timestep too small; time = 8.77e-09 ... trouble with node
xen_d1.n_m0_d", the drain of the first kit inverter of the en driver, static at that time, with
the ring running. The same deck with `.option method=gear` stopped too (at 7.19 ns); with
`gmin=1e-15` it stopped at the same point.

Cause: a tolerance failure on a static node near 0 V (a kit cell's internal drain at -40 C),
not a circuit fault: tightening the error tolerance lets the same deck run.

Fix: the decks of benches/vco.py run trap with `reltol=1e-4`. Same deck, same corner:
f = 2.80498 GHz (reltol 1e-4, 25.6 s CPU) and 2.80566 GHz (abstol 1e-14, vntol 1e-7, 291 s
CPU): 0.02 % apart; the default reltol stops.
