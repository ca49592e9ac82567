# Model bench at fast: the ring-start deck's operating point ran to NaN

Seen: in the whole run on 560b5ec the model bench stopped at fast in its ring-start deck
(fit_start: regulator, held ring, both buffers parked on buf_en, band 3, v_ctrl source
0.427174 V): dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed, every node and branch NaN, "Timestep too small; initial timepoint:
trouble with node en_b". It had run at fast before the bench drivers became the kit's INVx1 and
INVx2 written plainly.

Runs (the saved deck run alone by ngspice 45, an `op` in place of the transient unless said):

| deck                                                        | operating point           |
|-------------------------------------------------------------|---------------------------|
| as saved                                                    | NaN (as in the whole run) |
| buffers removed                                             | NaN                       |
| buffers on en (running), as the ring decks have them        | found                     |
| v_ctrl source 0.4145 V (a ring deck's level), band 3        | found                     |
| band 4                                                      | found                     |
| drivers the kit's extracted INVx1 (as before the change)    | found                     |
| `.option rshunt=1e12` (1 TOhm from every node to ground)    | found                     |

The last two agree within 0.39 uV on every one of the 748 nodes (largest at the buffers' rp,
behind 160 kOhm): the operating point is unique and every node is held, so no node of the held
ring, the parked buffers or the drivers floats. "en_b" is only the first node in the matrix.

Cause: numerical. Newton from the all-zero start and ngspice's three homotopies run to NaN on
this one combination of level, band and driver devices; a neighbouring level or band, or the
extracted drivers, take another iteration path and converge. The plain drivers did not make
the circuit wrong; they changed the path.

Fix: the ring-start deck (benches/model.py start_deck) alone takes `rshunt=1e12` (0.4 pA at
0.4 V, about a thousandth of the standby leakage at tt), as the preset bench's droop run and the
model bench's standby leakage fallback already do at fast. The drivers and the ring decks are
unchanged. Effect at fast, v_ctrl 0.4145 V, band 3, same deck with and without the shunt, both
run to their stop time: ring_start 70.37 -> 70.26 ps, buf_recover 1238.322 -> 1238.323 ps,
frequency 13 ppm. The failing deck itself runs to its stop time with the shunt (ring_start
73.30 ps, buf_recover 1.449 ns, 4.00096 GHz).
