* Mulvane ring: four-stage pseudo-differential ring oscillator on the regulated supply vring,
* balanced delay cell, 3-bit band code into a seven-segment thermometer capacitor bank, enable.
* Ports: vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3
*   vring         : ring supply from the regulator, 0.30 to 0.50 V (follows vctrl)
*   vdd           : only for the band decoder and the enable inverter (controls swing 0..vdd)
*   band2..band0  : band code, 0 = slowest (all seven segments in), 7 = fastest (all out)
*   en            : 0 holds p0 low and n0 high (to vring); 1 runs the ring
*   p0..n3        : stage outputs, swing 0..vring; p0/n0 feed the output buffer and a dummy
*                   buffer, p2/n2 the divider's buffer and the Q buffer (outq/outqn, 90 degrees
*                   behind outp); p1/n1 and p3/n3 feed nothing outside the ring
*
* Loop: pk = INV(p(k-1)), nk = INV(n(k-1)) for k = 1..3; the last stage is crossed:
* p0 = INV(n3), n0 = INV(p3). Differentially four inversions and the cross: it oscillates. The
* single-ended inverters form one loop of eight, where a p = n pattern could hold; the
* cross-coupled pair of each stage and the en forcing keep the ring out of it.
*
* Width scale (design review R13): every device of the first cut x 4 in fins, Ro / 4, band
* capacitance x 4: the same delays, 4x the current, 1/4 the noise power. The loads outside the
* ring (buffer inputs, 0.15 fF wire on each net) did not scale, so the x4 ring ran 11 to 13 %
* faster than the first cut at the same band (doc/notes/ring-width-scale.md); the bank's fixed
* part Cf takes that back and sets the top band.
*
* Delay cell (each output): a main inverter on vring (N 72 fins, P 96 fins, L = 21 nm) drives
* the output through Ro = 1.6 kOhm; a cross-coupled inverter pair (12 + 12 fins, L = 21 nm) ties
* pk to nk. The main inverter's gate g_k is not the previous output itself: it is coupled to it
* by Cc (40 fF) in parallel with Ra (30 k), and held by Rb (30 k) to the servo level vbias.
* Balance (doc/notes/ring-balance.md, attempts 5 and 6): a threshold shift of the row's kind (Vtn up
* with |Vtp| down, or the reverse) moves each inverter's switching point Vm by the full 30 mV,
* whatever the P/N ratio. With the gate straight on the previous rail-to-rail output, that
* moves where each edge is taken, and the RC-shaped edges through Ro give a delay
* -ln(x (1 - x)) in x = Vm / vring: the odd part from x away from 1/2 and the even part, about
* 8 (dx)^2 / 2 / ln 4 ~ 1.6 % for dx = 30 / 400, from any shift (attempts 1 to 4 reached 1.2 to
* 3.3 %). Here the gate's mean follows Vm: the servo (below) moves vbias so that every gate's
* mean moves with its own inverter's Vm, so both devices keep most of their overdrive over the
* swing and the edges move little (balance bench: 0.23 / 0.74 / 0.89 % at tt / slow / fast,
* every band, whole run on a1256b6, against 2.52 / 3.18 / 2.25 % for attempt 1). The waveform
* still moves: at tt, 0.40 V, band 3, for a Vm shift of -30 / 0 / +30 mV (the row's two shifts;
* Vm of the main inverter alone -29.1 / +29.2 mV), stage 1's duty at vring/2 reads 48.64 /
* 49.50 / 50.39 %, its low level 0.3 / 0.8 / 1.5 mV and high 398.8 / 399.7 / 400.4 mV, and the
* gate's level at the output's edges, less Vm, 122.9 / 124.6 / 125.1 mV (falling output) and
* -136.1 / -135.2 / -132.1 mV (rising): each edge is taken within 3.1 mV of where the nominal
* takes it against Vm's 29 mV (scratch decks of benches/vco.py, circuit of a1256b6 run on
* 383fb2a, 2026-12-24; doc/notes/ring-cpu.md). Ro is no longer
* needed for the balance; it sets the band plan and the tuning's slope (stage delay (Ro + Rdev)
* C: a larger Ro slows every band by the same factor and leaves the ratios of the bank).
* The DC path Ra keeps each stage an inverter at DC (gain kdc A > 1): with Cc alone the ring of
* eight single-ended inverters has a slow relaxation mode at the coupling's time constant (p and
* n together, ~18 ns at tt, seen on scratch decks), and the pair on a stage whose main inverter
* has no DC drive latches it; the DC path's weight kdc = Rb / (Ra + Rb) = 0.5 is what the servo
* compensates (vbias moves by dVm / (1 - kdc)). Start (attempt 6): after en the ring sits near
* its centre (every node at Vm) and must grow out of it on small-signal gain alone; with
* kdc 0.3 and a 42 nm pair that growth was slow or absent at the window's floor (9.9 ns at ff
* -40 C 0.30 V; at ss -40 C the centre decayed and stayed), and a disturbance during the slow
* start left a second mode (periods 1.0 / 1.2 ns). kdc 0.5 (Ra 30 k) and the pair at 21 nm
* (twice the negative conductance for the same fins and gate load) start it in 1.4 ns at ff
* -40 C and ~4 ns at ss -40 C, one mode. The pair at 24 fins / 21 nm latches the stages
* (no oscillation at ff 0.30 V); 24 fins / 42 nm starts too but is 15 % slower.
* Length: the main devices at minimum length (2x L costs ~40 % of the speed); the
* cross-coupled pair also at minimum length (start at the floor, above).
* Temperature coefficient at vctrl = 0.40 V (doc/datasheet.md, "Balance", attempt 6): +1293 to
* +1845 ppm/C over ff and ss, bands 0 to 7, (f_hot / f_cold - 1) / 165 C from the balance
* bench's nominal decks at both temperature ends: ss +1845 to +1511 ppm/C (slow at 125 C, whole
* run on a1256b6, against ss -40 C), ff +1648 to +1293 ppm/C (ff 125 C 0.665 V against fast at
* -40 C 0.735 V, whole run on a1256b6); the -40 C ss and 125 C ff decks are the crossings'
* balance runs on bc2674d with this cell (2026-12-23). tt has no second temperature there.
*
* Band bank (design review R11: every adjacent step <= 8 % at the corner's vmid). Binary
* weights on a fixed capacitance give steps that shrink with the band (the same 1-unit increment
* on a growing total) and jump at 3 -> 4; no choice of three weights keeps every step under 8 %
* over the span the corners need. So the code is decoded to a thermometer of seven segments:
* segment j is in while band < j, and going up one band takes out exactly one segment. For equal
* frequency ratios the segments grow geometrically from the top band down: segment j, with
* what switching it in adds besides its capacitor (its switch's junctions and its own node's
* wire, ~0.25 fF with the normal wire, ~0.40 fF with the wire doubled), is (r - 1) r^(7-j)
* times the top band's total load. The period is linear in the added load at slow (18.3 ps per
* fF of each output's load, the same for Cf and for a segment's capacitor), so the fit is
* that line: r = 1.067 at slow with the wire doubled (0.30 fF a net), where the steps are
* largest (doc/notes/ring-band-steps.md, part 4). Slow is the corner with the largest
* relative bank (its capacitors at 1.2x against the devices' own). The wire on a segment's
* node is the same for every segment, so it weighs most on the smallest (top) segments: with
* it counted and the series fitted where it is doubled, the steps there are even (6.7 to
* 6.9 % at slow), and with the normal wire each is smaller, the top ones most (5.9 to 6.4 %;
* doc/notes/wire2-band-step.md). Each segment's NMOS switch has ~4 fins
* per fF (3 fins for segments 1 to 4, 2 fins for 5 to 7; on-R x C ~1.5 ps against a ~30 ps
* stage delay); a fin's junctions add ~0.04 fF, which the segment's capacitor gives back
* (segment 5 is sized for its 2-fin switch, hence the uneven 4 -> 5 ratio of the capacitors
* alone). The off switch's junction on the output is part of the fixed load. A 1-fin NMOS
* grounds each plate while its segment is out, so no plate floats.
* Per output: Cf 0.944 fF fixed (band 7 at ~4.16 GHz at slow's vmid, ~4.06 GHz with the wire
* doubled, so that N = 16 locks at or below vmid), segments 1..7: 0.794, 0.724, 0.658, 0.596,
* 0.574, 0.519, 0.469 fF (x cfac), 4.33 fF in all.
* Quadrature outputs: p0/n0 and p2/n2 each carry two buffer inputs (output + dummy, divider + Q),
* p1/n1 and p3/n3 none, so I to Q (stages 1 and 2) and Q to I-bar (stages 3 and 0) each span
* one loaded and one bare stage. The second input's load is taken off Cf on those four outputs:
* Cf 0.23 fF there, 0.944 fF on the others (doc/notes/quad-cf-corners.md,
* doc/notes/quad-cf-fast-pick.md). Arithmetic:
*   buffer input, charge per swing over the swing (the buffer bench's cin deck, a 4 GHz sine
*   0..0.40 V on inp and inn, p / n side): tt 0.609 / 0.611 fF, slow 0.561 / 0.564 fF, fast
*   0.695 / 0.695 fF; over cfac: 0.610, 0.469, 0.869 fF.
*   The input is device capacitance behind Cc (6 fF x cfac): over cfac it is 0.77x tt's at
*   slow and 1.42x at fast, while Cf follows cfac, so no single Cf x cfac holds all three
*   corners: the ring bench at vmid (band 3) read +0.30 / +0.96 / -0.28 % (tt / slow / fast) at
*   Cf 0.334 fF and -0.07 / +0.57 / -0.57 % at 0.44 fF, a slow-to-fast spread of ~1.1 %.
*   Cf is set where fast holds: at 0.44 fF fast ran 0.57 % slow, and with the regulator's
*   -25 mV offset the search there took band 3 (14.8 GHz/V) and the bandwidth read 18.08 MHz
*   against 18 (model bench at fast). At 0.23 fF (the slope at fast, -2.7 % a fF, from the two
*   points above) the ring bench reads -0.09 to -0.03 % at fast, +0.52 to +0.72 % at tt and
*   +1.17 to +1.54 % at slow (bands 0 to 7, against the ring without the quadrature buffers),
*   which moves the lock points at tt and slow a little down their curves.
.subckt ring vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3
*
* ---- band decoder on vdd: in_j high = segment j in (band < j), out_j = NOT in_j grounds its plate.
*      in1 = NOR(b2, b1|b0), in2 = NOR(b2, b1), in3 = NOR(b2, b1 b0), in4 = NOT b2,
*      in5 = NAND(b2, b1|b0), in6 = NAND(b2, b1), in7 = NAND(b2, b1 b0).
*      Static gates, 2-fin stacks (each in_j drives 8 switch gates, 16 to 24 fins: settles in
*      well under a ns against the search's 4-cycle settle). The inner node of every two-device
*      stack is tied to the opposite rail by a 1-fin device on the gate of its rail-side
*      device, so that no node floats in DC (with OSDI devices, -40 C, an untied stack node
*      left the operating point singular; doc/notes/ring-band-steps.md); the tie agrees with
*      the output whenever it conducts, so it draws no static current.
Nd_nb10_nx nb10 band1 nb10_s vss nmos_lvt nfin=2 l=21n      $ nb10 = NAND(b1, b0): local, drives two gates
Nd_nb10_ny nb10_s band0 vss vss nmos_lvt nfin=2 l=21n      $ series pull-down: 2 fins
Nd_nb10_px nb10 band1 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_nb10_py nb10 band0 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_nb10_t nb10_s band0 vdd vdd pmos_lvt nfin=1 l=21n      $ tie: inner node high when the bottom NMOS is off
Nd_y10_n y10 nb10 vss vss nmos_lvt nfin=1 l=21n        $ y10 = b1 b0: minimum, drives two gates
Nd_y10_p y10 nb10 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_no10_px no10_s band1 vdd vdd pmos_lvt nfin=2 l=21n      $ no10 = NOR(b1, b0): local
Nd_no10_py no10 band0 no10_s vdd pmos_lvt nfin=2 l=21n      $ series pull-up: 2 fins, as strong as one 1-fin
Nd_no10_nx no10 band1 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_no10_ny no10 band0 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_no10_t no10_s band1 vss vss nmos_lvt nfin=1 l=21n      $ tie: inner node low when the top PMOS is off
Nd_z10_n z10 no10 vss vss nmos_lvt nfin=1 l=21n        $ z10 = b1 | b0: minimum, drives two gates
Nd_z10_p z10 no10 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_in1_px in1_s band2 vdd vdd pmos_lvt nfin=2 l=21n      $ in1: segment 1 in for band 0
Nd_in1_py in1 z10 in1_s vdd pmos_lvt nfin=2 l=21n      $ series pull-up: 2 fins, as strong as one 1-fin
Nd_in1_nx in1 band2 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_in1_ny in1 z10 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_in1_t in1_s band2 vss vss nmos_lvt nfin=1 l=21n      $ tie: inner node low when the top PMOS is off
Nd_in2_px in2_s band2 vdd vdd pmos_lvt nfin=2 l=21n      $ in2: segment 2 in for bands 0, 1
Nd_in2_py in2 band1 in2_s vdd pmos_lvt nfin=2 l=21n      $ series pull-up: 2 fins, as strong as one 1-fin
Nd_in2_nx in2 band2 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_in2_ny in2 band1 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_in2_t in2_s band2 vss vss nmos_lvt nfin=1 l=21n      $ tie: inner node low when the top PMOS is off
Nd_in3_px in3_s band2 vdd vdd pmos_lvt nfin=2 l=21n      $ in3: segment 3 in for bands 0..2
Nd_in3_py in3 y10 in3_s vdd pmos_lvt nfin=2 l=21n      $ series pull-up: 2 fins, as strong as one 1-fin
Nd_in3_nx in3 band2 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_in3_ny in3 y10 vss vss nmos_lvt nfin=1 l=21n       $ pull-down
Nd_in3_t in3_s band2 vss vss nmos_lvt nfin=1 l=21n      $ tie: inner node low when the top PMOS is off
Nd_in4_n in4 band2 vss vss nmos_lvt nfin=2 l=21n        $ in4: segment 4 in for bands 0..3
Nd_in4_p in4 band2 vdd vdd pmos_lvt nfin=2 l=21n        $ as above
Nd_in5_nx in5 band2 in5_s vss nmos_lvt nfin=2 l=21n      $ in5: segment 5 in for bands 0..4
Nd_in5_ny in5_s z10 vss vss nmos_lvt nfin=2 l=21n      $ series pull-down: 2 fins
Nd_in5_px in5 band2 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_in5_py in5 z10 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_in5_t in5_s z10 vdd vdd pmos_lvt nfin=1 l=21n      $ tie: inner node high when the bottom NMOS is off
Nd_in6_nx in6 band2 in6_s vss nmos_lvt nfin=2 l=21n      $ in6: segment 6 in for bands 0..5
Nd_in6_ny in6_s band1 vss vss nmos_lvt nfin=2 l=21n      $ series pull-down: 2 fins
Nd_in6_px in6 band2 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_in6_py in6 band1 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_in6_t in6_s band1 vdd vdd pmos_lvt nfin=1 l=21n      $ tie: inner node high when the bottom NMOS is off
Nd_in7_nx in7 band2 in7_s vss nmos_lvt nfin=2 l=21n      $ in7: segment 7 in for bands 0..6
Nd_in7_ny in7_s y10 vss vss nmos_lvt nfin=2 l=21n      $ series pull-down: 2 fins
Nd_in7_px in7 band2 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_in7_py in7 y10 vdd vdd pmos_lvt nfin=1 l=21n       $ pull-up
Nd_in7_t in7_s y10 vdd vdd pmos_lvt nfin=1 l=21n      $ tie: inner node high when the bottom NMOS is off
Nd_out1_n out1 in1 vss vss nmos_lvt nfin=1 l=21n        $ out1 = NOT in1: plate grounds of segment 1 (8 x 1 fin)
Nd_out1_p out1 in1 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_out2_n out2 in2 vss vss nmos_lvt nfin=1 l=21n        $ out2 = NOT in2: plate grounds of segment 2 (8 x 1 fin)
Nd_out2_p out2 in2 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_out3_n out3 in3 vss vss nmos_lvt nfin=1 l=21n        $ out3 = NOT in3: plate grounds of segment 3 (8 x 1 fin)
Nd_out3_p out3 in3 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_out4_n out4 in4 vss vss nmos_lvt nfin=1 l=21n        $ out4 = NOT in4: plate grounds of segment 4 (8 x 1 fin)
Nd_out4_p out4 in4 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_out5_n out5 in5 vss vss nmos_lvt nfin=1 l=21n        $ out5 = NOT in5: plate grounds of segment 5 (8 x 1 fin)
Nd_out5_p out5 in5 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_out6_n out6 in6 vss vss nmos_lvt nfin=1 l=21n        $ out6 = NOT in6: plate grounds of segment 6 (8 x 1 fin)
Nd_out6_p out6 in6 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Nd_out7_n out7 in7 vss vss nmos_lvt nfin=1 l=21n        $ out7 = NOT in7: plate grounds of segment 7 (8 x 1 fin)
Nd_out7_p out7 in7 vdd vdd pmos_lvt nfin=1 l=21n        $ as above
Cw_nb10 nb10 vss {cwire}
Cw_y10 y10 vss {cwire}
Cw_no10 no10 vss {cwire}
Cw_z10 z10 vss {cwire}
Cw_in1 in1 vss {cwire}
Cw_in2 in2 vss {cwire}
Cw_in3 in3 vss {cwire}
Cw_in4 in4 vss {cwire}
Cw_in5 in5 vss {cwire}
Cw_in6 in6 vss {cwire}
Cw_in7 in7 vss {cwire}
Cw_out1 out1 vss {cwire}
Cw_out2 out2 vss {cwire}
Cw_out3 out3 vss {cwire}
Cw_out4 out4 vss {cwire}
Cw_out5 out5 vss {cwire}
Cw_out6 out6 vss {cwire}
Cw_out7 out7 vss {cwire}
*
* ---- enable inverter on vdd: enb drives the one forcing NMOS (32 fins)
Neni_n enb en vss vss nmos_lvt nfin=4 l=21n      $ 4x the first cut's 1 fin: the forcing gate is 4x
Neni_p enb en vdd vdd pmos_lvt nfin=4 l=21n      $ as above
Cw_enb enb vss {cwire}
*
* ---- stage 0 (crossed inputs): p0 = INV(n3), n0 = INV(p3)
Nm_n_p0 d_p0 g_p0 vss vss nmos_lvt nfin=72 l=21n    $ fall: 4 x 18, wide, so Ro (not the device) sets most of the edge
Nm_p_p0 d_p0 g_p0 vring vring pmos_lvt nfin=96 l=21n $ rise: 4 x 24, P/N 96/72 balances Vtn against |Vtp| sensitivity
Ro_p0 d_p0 p0 {1.6k*rfac}                        $ threshold-free part of the stage delay; 1.6 k (not 1.5 k): every band ~4 % slower, the bandwidth at ff inside its row
Nx_n_p0 p0 n0 vss vss nmos_lvt nfin=12 l=21n      $ cross-coupled pair: 12 fins at 21 nm, ~1/7 of the main cell,
Nx_p_p0 p0 n0 vring vring pmos_lvt nfin=12 l=21n  $ holds p0 opposite n0; its gain starts the ring at 0.30 V cold
Cf_p0 p0 vss {0.23f*cfac}                         $ 0.944 less a buffer input, set where fast holds (two buffers here, header)
Nm_n_n0 d_n0 g_n0 vss vss nmos_lvt nfin=72 l=21n    $ as p0
Nm_p_n0 d_n0 g_n0 vring vring pmos_lvt nfin=96 l=21n $ as p0
Ro_n0 d_n0 n0 {1.6k*rfac}                        $ as p0
Nx_n_n0 n0 p0 vss vss nmos_lvt nfin=12 l=21n      $ as p0
Nx_p_n0 n0 p0 vring vring pmos_lvt nfin=12 l=21n  $ as p0
Cf_n0 n0 vss {0.23f*cfac}                         $ as p0
Cw_d_p0 d_p0 vss {cwire}
Cc_p0 n3 g_p0 {40f*cfac}        $ AC path: 4x the main pair's gate (~10 fF), kac ~ 0.8 of the swing reaches the gate
Ra_p0 n3 g_p0 {30k*rfac}        $ DC path, kdc = Rb/(Ra+Rb) = 0.5: an inverter at DC, and the start at 0.30 V cold (0.3: 9.9 ns at ff, none at ss -40 C)
Rb_p0 g_p0 vbias {30k*rfac}     $ to the servo level: the gate's mean sits at the stage's own switching point
Cw_g_p0 g_p0 vss {cwire}
Cw_d_n0 d_n0 vss {cwire}
Cc_n0 p3 g_n0 {40f*cfac}        $ as p0
Ra_n0 p3 g_n0 {30k*rfac}        $ as p0
Rb_n0 g_n0 vbias {30k*rfac}     $ as p0
Cw_g_n0 g_n0 vss {cwire}
*
* ---- stage 1: p1 = INV(p0), n1 = INV(n0)
Nm_n_p1 d_p1 g_p1 vss vss nmos_lvt nfin=72 l=21n    $ as stage 0
Nm_p_p1 d_p1 g_p1 vring vring pmos_lvt nfin=96 l=21n $ as stage 0
Ro_p1 d_p1 p1 {1.6k*rfac}                        $ as stage 0
Nx_n_p1 p1 n1 vss vss nmos_lvt nfin=12 l=21n      $ as stage 0
Nx_p_p1 p1 n1 vring vring pmos_lvt nfin=12 l=21n  $ as stage 0
Cf_p1 p1 vss {0.944f*cfac}                        $ fixed part of the load: sets band 7 (~4.16 GHz at slow, vmid)
Nm_n_n1 d_n1 g_n1 vss vss nmos_lvt nfin=72 l=21n    $ as stage 0
Nm_p_n1 d_n1 g_n1 vring vring pmos_lvt nfin=96 l=21n $ as stage 0
Ro_n1 d_n1 n1 {1.6k*rfac}                        $ as stage 0
Nx_n_n1 n1 p1 vss vss nmos_lvt nfin=12 l=21n      $ as stage 0
Nx_p_n1 n1 p1 vring vring pmos_lvt nfin=12 l=21n  $ as stage 0
Cf_n1 n1 vss {0.944f*cfac}                        $ as p1
Cw_d_p1 d_p1 vss {cwire}
Cc_p1 p0 g_p1 {40f*cfac}        $ as p0
Ra_p1 p0 g_p1 {30k*rfac}        $ as p0
Rb_p1 g_p1 vbias {30k*rfac}     $ as p0
Cw_g_p1 g_p1 vss {cwire}
Cw_d_n1 d_n1 vss {cwire}
Cc_n1 n0 g_n1 {40f*cfac}        $ as p0
Ra_n1 n0 g_n1 {30k*rfac}        $ as p0
Rb_n1 g_n1 vbias {30k*rfac}     $ as p0
Cw_g_n1 g_n1 vss {cwire}
*
* ---- stage 2: p2 = INV(p1), n2 = INV(n1)
Nm_n_p2 d_p2 g_p2 vss vss nmos_lvt nfin=72 l=21n    $ as stage 0
Nm_p_p2 d_p2 g_p2 vring vring pmos_lvt nfin=96 l=21n $ as stage 0
Ro_p2 d_p2 p2 {1.6k*rfac}                        $ as stage 0
Nx_n_p2 p2 n2 vss vss nmos_lvt nfin=12 l=21n      $ as stage 0
Nx_p_p2 p2 n2 vring vring pmos_lvt nfin=12 l=21n  $ as stage 0
Cf_p2 p2 vss {0.23f*cfac}                         $ as p0: divider and Q buffers here
Nm_n_n2 d_n2 g_n2 vss vss nmos_lvt nfin=72 l=21n    $ as stage 0
Nm_p_n2 d_n2 g_n2 vring vring pmos_lvt nfin=96 l=21n $ as stage 0
Ro_n2 d_n2 n2 {1.6k*rfac}                        $ as stage 0
Nx_n_n2 n2 p2 vss vss nmos_lvt nfin=12 l=21n      $ as stage 0
Nx_p_n2 n2 p2 vring vring pmos_lvt nfin=12 l=21n  $ as stage 0
Cf_n2 n2 vss {0.23f*cfac}                         $ as p0
Cw_d_p2 d_p2 vss {cwire}
Cc_p2 p1 g_p2 {40f*cfac}        $ as p0
Ra_p2 p1 g_p2 {30k*rfac}        $ as p0
Rb_p2 g_p2 vbias {30k*rfac}     $ as p0
Cw_g_p2 g_p2 vss {cwire}
Cw_d_n2 d_n2 vss {cwire}
Cc_n2 n1 g_n2 {40f*cfac}        $ as p0
Ra_n2 n1 g_n2 {30k*rfac}        $ as p0
Rb_n2 g_n2 vbias {30k*rfac}     $ as p0
Cw_g_n2 g_n2 vss {cwire}
*
* ---- stage 3: p3 = INV(p2), n3 = INV(n2)
Nm_n_p3 d_p3 g_p3 vss vss nmos_lvt nfin=72 l=21n    $ as stage 0
Nm_p_p3 d_p3 g_p3 vring vring pmos_lvt nfin=96 l=21n $ as stage 0
Ro_p3 d_p3 p3 {1.6k*rfac}                        $ as stage 0
Nx_n_p3 p3 n3 vss vss nmos_lvt nfin=12 l=21n      $ as stage 0
Nx_p_p3 p3 n3 vring vring pmos_lvt nfin=12 l=21n  $ as stage 0
Cf_p3 p3 vss {0.944f*cfac}                        $ as p1
Nm_n_n3 d_n3 g_n3 vss vss nmos_lvt nfin=72 l=21n    $ as stage 0
Nm_p_n3 d_n3 g_n3 vring vring pmos_lvt nfin=96 l=21n $ as stage 0
Ro_n3 d_n3 n3 {1.6k*rfac}                        $ as stage 0
Nx_n_n3 n3 p3 vss vss nmos_lvt nfin=12 l=21n      $ as stage 0
Nx_p_n3 n3 p3 vring vring pmos_lvt nfin=12 l=21n  $ as stage 0
Cf_n3 n3 vss {0.944f*cfac}                        $ as p1
Cw_d_p3 d_p3 vss {cwire}
Cc_p3 p2 g_p3 {40f*cfac}        $ as p0
Ra_p3 p2 g_p3 {30k*rfac}        $ as p0
Rb_p3 g_p3 vbias {30k*rfac}     $ as p0
Cw_g_p3 g_p3 vss {cwire}
Cw_d_n3 d_n3 vss {cwire}
Cc_n3 n2 g_n3 {40f*cfac}        $ as p0
Ra_n3 n2 g_n3 {30k*rfac}        $ as p0
Rb_n3 g_n3 vbias {30k*rfac}     $ as p0
Cw_g_n3 g_n3 vss {cwire}
*
* ---- servo level vbias (the stages' switching point, threshold-tracking). Each gate is
* g = kdc p(k-1) + (1 - kdc) vbias at DC (kdc = 0.5) and kac p(k-1) at the ring's frequency,
* so its mean is kdc <p> + (1 - kdc) vbias with <p> = vring/2 for a 50 % output. The replica
* inverter (the main inverter's 72 / 96 fins) has the same network on its gate, from vhalf
* (vring/2) instead of <p>, and its output on vbias closes the loop: its gate settles at its
* own switching point Vm, so every stage's gate mean does too, whatever Vtn and |Vtp| are.
* A shift that moves Vm by dVm moves vbias by dVm / (1 - kdc), and with it every gate by dVm,
* so each device's overdrive stays near put (balance) while the edges keep the stage's drive
* (tuning). Loop error: kdc (vring/2 - Vm) / (A (1 - kdc)) with the replica's gain A. Measured
* (same decks as the header's: tt, 0.40 V, band 3, Vm shift -30 / 0 / +30 mV): the replica's
* gate less Vm +5.8 / -1.4 / -8.7 mV, a stage gate's mean less Vm +3.9 / -0.7 / -5.6 mV, so
* about 7 mV (replica) and 5 mV (stage gate) of error per 30 mV of shift, not 1 mV; vbias
* moved -44.0 / +43.8 mV against the 60 mV of dVm / (1 - kdc). The replica is full size so that
* the stages' Ra + Rb network (8 x 60 k) moves vbias by under 10 % of a shift.
Nr_n vbias g_rep vss vss nmos_lvt nfin=72 l=21n     $ replica of the main NMOS: same fins, same switching point
Nr_p vbias g_rep vring vring pmos_lvt nfin=96 l=21n $ replica of the main PMOS
Rh1 vring vhalf {40k*rfac}                        $ vring/2 with a 20 k source: 5 uA at 0.40 V
Rh2 vhalf vss {40k*rfac}                          $ as Rh1
Rra vhalf g_rep {10k*rfac}                         $ 10 k + the divider's 20 k = 30 k: the stages' Ra
Rrb g_rep vbias {30k*rfac}                         $ the stages' Rb
Cbias vbias vss {100f*cfac}                        $ holds vbias against the stages' Rb currents at the ring's frequency
Cw_vbias vbias vss {cwire}
Cw_g_rep g_rep vss {cwire}
Cw_vhalf vhalf vss {cwire}
*
* ---- enable: en = 0 pulls p0 to vss and n0 to vring. Each forcing device beats the main
* inverter that fights it (that current is limited by Ro to vring/1.5k); the same pair of devices,
* held off, sits on every other output so that all eight outputs see the same load.
Nf_n_p0 p0 enb vss vss nmos_lvt nfin=32 l=21n      $ force p0 low: 4 x 8, gate at vdd, > 4x the Ro-limited current
Nf_p_p0 p0 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off): load matches n0's forcing PMOS
Nf_n_n0 n0 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off): load matches p0's forcing NMOS
Nf_p_n0 n0 en vring vring pmos_lvt nfin=32 l=21n   $ force n0 to vring: Vsg = vring, beats the Ro-limited pull-down
Nf_p_p1 p1 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off)
Nf_n_p1 p1 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off)
Nf_p_n1 n1 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off)
Nf_n_n1 n1 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off)
Nf_p_p2 p2 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off)
Nf_n_p2 p2 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off)
Nf_p_n2 n2 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off)
Nf_n_n2 n2 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off)
Nf_p_p3 p3 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off)
Nf_n_p3 p3 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off)
Nf_p_n3 n3 vdd vring vring pmos_lvt nfin=32 l=21n  $ dummy (off)
Nf_n_n3 n3 vss vss vss nmos_lvt nfin=32 l=21n      $ dummy (off)
*
* ---- band bank: output -> switch (gate in_j) -> segment capacitor; plate ground (gate out_j)
Ns_p0_1 p0 in1 s_p0_1 vss nmos_lvt nfin=3 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_1 s_p0_1 vss {0.794f*cfac}               $ segment 1: with its switch's junctions and its wire, (r - 1) r^6 x the top band's load, r = 1.067
Ng_p0_1 s_p0_1 out1 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_1 s_p0_1 vss {cwire}
Ns_p0_2 p0 in2 s_p0_2 vss nmos_lvt nfin=3 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_2 s_p0_2 vss {0.724f*cfac}               $ segment 2: with its switch's junctions and its wire, (r - 1) r^5 x the top band's load, r = 1.067
Ng_p0_2 s_p0_2 out2 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_2 s_p0_2 vss {cwire}
Ns_p0_3 p0 in3 s_p0_3 vss nmos_lvt nfin=3 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_3 s_p0_3 vss {0.658f*cfac}               $ segment 3: with its switch's junctions and its wire, (r - 1) r^4 x the top band's load, r = 1.067
Ng_p0_3 s_p0_3 out3 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_3 s_p0_3 vss {cwire}
Ns_p0_4 p0 in4 s_p0_4 vss nmos_lvt nfin=3 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_4 s_p0_4 vss {0.596f*cfac}               $ segment 4: with its switch's junctions and its wire, (r - 1) r^3 x the top band's load, r = 1.067
Ng_p0_4 s_p0_4 out4 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_4 s_p0_4 vss {cwire}
Ns_p0_5 p0 in5 s_p0_5 vss nmos_lvt nfin=2 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_5 s_p0_5 vss {0.574f*cfac}               $ segment 5: with its switch's junctions and its wire, (r - 1) r^2 x the top band's load, r = 1.067
Ng_p0_5 s_p0_5 out5 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_5 s_p0_5 vss {cwire}
Ns_p0_6 p0 in6 s_p0_6 vss nmos_lvt nfin=2 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_6 s_p0_6 vss {0.519f*cfac}               $ segment 6: with its switch's junctions and its wire, (r - 1) r^1 x the top band's load, r = 1.067
Ng_p0_6 s_p0_6 out6 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_6 s_p0_6 vss {cwire}
Ns_p0_7 p0 in7 s_p0_7 vss nmos_lvt nfin=2 l=21n $ switch, ~4 fins per fF: on-R x C ~1.5 ps; junctions counted in the segment
Cb_p0_7 s_p0_7 vss {0.469f*cfac}               $ segment 7: with its switch's junctions and its wire, (r - 1) r^0 x the top band's load, r = 1.067
Ng_p0_7 s_p0_7 out7 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the segment is out
Cw_s_p0_7 s_p0_7 vss {cwire}
Ns_n0_1 n0 in1 s_n0_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n0_1 s_n0_1 vss {0.794f*cfac}               $ as p0
Ng_n0_1 s_n0_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_1 s_n0_1 vss {cwire}
Ns_n0_2 n0 in2 s_n0_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n0_2 s_n0_2 vss {0.724f*cfac}               $ as p0
Ng_n0_2 s_n0_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_2 s_n0_2 vss {cwire}
Ns_n0_3 n0 in3 s_n0_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n0_3 s_n0_3 vss {0.658f*cfac}               $ as p0
Ng_n0_3 s_n0_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_3 s_n0_3 vss {cwire}
Ns_n0_4 n0 in4 s_n0_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n0_4 s_n0_4 vss {0.596f*cfac}               $ as p0
Ng_n0_4 s_n0_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_4 s_n0_4 vss {cwire}
Ns_n0_5 n0 in5 s_n0_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n0_5 s_n0_5 vss {0.574f*cfac}               $ as p0
Ng_n0_5 s_n0_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_5 s_n0_5 vss {cwire}
Ns_n0_6 n0 in6 s_n0_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n0_6 s_n0_6 vss {0.519f*cfac}               $ as p0
Ng_n0_6 s_n0_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_6 s_n0_6 vss {cwire}
Ns_n0_7 n0 in7 s_n0_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n0_7 s_n0_7 vss {0.469f*cfac}               $ as p0
Ng_n0_7 s_n0_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_7 s_n0_7 vss {cwire}
Ns_p1_1 p1 in1 s_p1_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p1_1 s_p1_1 vss {0.794f*cfac}               $ as p0
Ng_p1_1 s_p1_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_1 s_p1_1 vss {cwire}
Ns_p1_2 p1 in2 s_p1_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p1_2 s_p1_2 vss {0.724f*cfac}               $ as p0
Ng_p1_2 s_p1_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_2 s_p1_2 vss {cwire}
Ns_p1_3 p1 in3 s_p1_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p1_3 s_p1_3 vss {0.658f*cfac}               $ as p0
Ng_p1_3 s_p1_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_3 s_p1_3 vss {cwire}
Ns_p1_4 p1 in4 s_p1_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p1_4 s_p1_4 vss {0.596f*cfac}               $ as p0
Ng_p1_4 s_p1_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_4 s_p1_4 vss {cwire}
Ns_p1_5 p1 in5 s_p1_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p1_5 s_p1_5 vss {0.574f*cfac}               $ as p0
Ng_p1_5 s_p1_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_5 s_p1_5 vss {cwire}
Ns_p1_6 p1 in6 s_p1_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p1_6 s_p1_6 vss {0.519f*cfac}               $ as p0
Ng_p1_6 s_p1_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_6 s_p1_6 vss {cwire}
Ns_p1_7 p1 in7 s_p1_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p1_7 s_p1_7 vss {0.469f*cfac}               $ as p0
Ng_p1_7 s_p1_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_7 s_p1_7 vss {cwire}
Ns_n1_1 n1 in1 s_n1_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n1_1 s_n1_1 vss {0.794f*cfac}               $ as p0
Ng_n1_1 s_n1_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_1 s_n1_1 vss {cwire}
Ns_n1_2 n1 in2 s_n1_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n1_2 s_n1_2 vss {0.724f*cfac}               $ as p0
Ng_n1_2 s_n1_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_2 s_n1_2 vss {cwire}
Ns_n1_3 n1 in3 s_n1_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n1_3 s_n1_3 vss {0.658f*cfac}               $ as p0
Ng_n1_3 s_n1_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_3 s_n1_3 vss {cwire}
Ns_n1_4 n1 in4 s_n1_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n1_4 s_n1_4 vss {0.596f*cfac}               $ as p0
Ng_n1_4 s_n1_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_4 s_n1_4 vss {cwire}
Ns_n1_5 n1 in5 s_n1_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n1_5 s_n1_5 vss {0.574f*cfac}               $ as p0
Ng_n1_5 s_n1_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_5 s_n1_5 vss {cwire}
Ns_n1_6 n1 in6 s_n1_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n1_6 s_n1_6 vss {0.519f*cfac}               $ as p0
Ng_n1_6 s_n1_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_6 s_n1_6 vss {cwire}
Ns_n1_7 n1 in7 s_n1_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n1_7 s_n1_7 vss {0.469f*cfac}               $ as p0
Ng_n1_7 s_n1_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_7 s_n1_7 vss {cwire}
Ns_p2_1 p2 in1 s_p2_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p2_1 s_p2_1 vss {0.794f*cfac}               $ as p0
Ng_p2_1 s_p2_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_1 s_p2_1 vss {cwire}
Ns_p2_2 p2 in2 s_p2_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p2_2 s_p2_2 vss {0.724f*cfac}               $ as p0
Ng_p2_2 s_p2_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_2 s_p2_2 vss {cwire}
Ns_p2_3 p2 in3 s_p2_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p2_3 s_p2_3 vss {0.658f*cfac}               $ as p0
Ng_p2_3 s_p2_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_3 s_p2_3 vss {cwire}
Ns_p2_4 p2 in4 s_p2_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p2_4 s_p2_4 vss {0.596f*cfac}               $ as p0
Ng_p2_4 s_p2_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_4 s_p2_4 vss {cwire}
Ns_p2_5 p2 in5 s_p2_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p2_5 s_p2_5 vss {0.574f*cfac}               $ as p0
Ng_p2_5 s_p2_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_5 s_p2_5 vss {cwire}
Ns_p2_6 p2 in6 s_p2_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p2_6 s_p2_6 vss {0.519f*cfac}               $ as p0
Ng_p2_6 s_p2_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_6 s_p2_6 vss {cwire}
Ns_p2_7 p2 in7 s_p2_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p2_7 s_p2_7 vss {0.469f*cfac}               $ as p0
Ng_p2_7 s_p2_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_7 s_p2_7 vss {cwire}
Ns_n2_1 n2 in1 s_n2_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n2_1 s_n2_1 vss {0.794f*cfac}               $ as p0
Ng_n2_1 s_n2_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_1 s_n2_1 vss {cwire}
Ns_n2_2 n2 in2 s_n2_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n2_2 s_n2_2 vss {0.724f*cfac}               $ as p0
Ng_n2_2 s_n2_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_2 s_n2_2 vss {cwire}
Ns_n2_3 n2 in3 s_n2_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n2_3 s_n2_3 vss {0.658f*cfac}               $ as p0
Ng_n2_3 s_n2_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_3 s_n2_3 vss {cwire}
Ns_n2_4 n2 in4 s_n2_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n2_4 s_n2_4 vss {0.596f*cfac}               $ as p0
Ng_n2_4 s_n2_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_4 s_n2_4 vss {cwire}
Ns_n2_5 n2 in5 s_n2_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n2_5 s_n2_5 vss {0.574f*cfac}               $ as p0
Ng_n2_5 s_n2_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_5 s_n2_5 vss {cwire}
Ns_n2_6 n2 in6 s_n2_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n2_6 s_n2_6 vss {0.519f*cfac}               $ as p0
Ng_n2_6 s_n2_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_6 s_n2_6 vss {cwire}
Ns_n2_7 n2 in7 s_n2_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n2_7 s_n2_7 vss {0.469f*cfac}               $ as p0
Ng_n2_7 s_n2_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_7 s_n2_7 vss {cwire}
Ns_p3_1 p3 in1 s_p3_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p3_1 s_p3_1 vss {0.794f*cfac}               $ as p0
Ng_p3_1 s_p3_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_1 s_p3_1 vss {cwire}
Ns_p3_2 p3 in2 s_p3_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p3_2 s_p3_2 vss {0.724f*cfac}               $ as p0
Ng_p3_2 s_p3_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_2 s_p3_2 vss {cwire}
Ns_p3_3 p3 in3 s_p3_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p3_3 s_p3_3 vss {0.658f*cfac}               $ as p0
Ng_p3_3 s_p3_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_3 s_p3_3 vss {cwire}
Ns_p3_4 p3 in4 s_p3_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_p3_4 s_p3_4 vss {0.596f*cfac}               $ as p0
Ng_p3_4 s_p3_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_4 s_p3_4 vss {cwire}
Ns_p3_5 p3 in5 s_p3_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p3_5 s_p3_5 vss {0.574f*cfac}               $ as p0
Ng_p3_5 s_p3_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_5 s_p3_5 vss {cwire}
Ns_p3_6 p3 in6 s_p3_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p3_6 s_p3_6 vss {0.519f*cfac}               $ as p0
Ng_p3_6 s_p3_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_6 s_p3_6 vss {cwire}
Ns_p3_7 p3 in7 s_p3_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p3_7 s_p3_7 vss {0.469f*cfac}               $ as p0
Ng_p3_7 s_p3_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_7 s_p3_7 vss {cwire}
Ns_n3_1 n3 in1 s_n3_1 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n3_1 s_n3_1 vss {0.794f*cfac}               $ as p0
Ng_n3_1 s_n3_1 out1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_1 s_n3_1 vss {cwire}
Ns_n3_2 n3 in2 s_n3_2 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n3_2 s_n3_2 vss {0.724f*cfac}               $ as p0
Ng_n3_2 s_n3_2 out2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_2 s_n3_2 vss {cwire}
Ns_n3_3 n3 in3 s_n3_3 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n3_3 s_n3_3 vss {0.658f*cfac}               $ as p0
Ng_n3_3 s_n3_3 out3 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_3 s_n3_3 vss {cwire}
Ns_n3_4 n3 in4 s_n3_4 vss nmos_lvt nfin=3 l=21n $ as p0
Cb_n3_4 s_n3_4 vss {0.596f*cfac}               $ as p0
Ng_n3_4 s_n3_4 out4 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_4 s_n3_4 vss {cwire}
Ns_n3_5 n3 in5 s_n3_5 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n3_5 s_n3_5 vss {0.574f*cfac}               $ as p0
Ng_n3_5 s_n3_5 out5 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_5 s_n3_5 vss {cwire}
Ns_n3_6 n3 in6 s_n3_6 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n3_6 s_n3_6 vss {0.519f*cfac}               $ as p0
Ng_n3_6 s_n3_6 out6 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_6 s_n3_6 vss {cwire}
Ns_n3_7 n3 in7 s_n3_7 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n3_7 s_n3_7 vss {0.469f*cfac}               $ as p0
Ng_n3_7 s_n3_7 out7 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_7 s_n3_7 vss {cwire}
.ends ring
