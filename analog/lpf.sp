* Mulvane loop filter: R in series with C1 from vctrl to vss, C2 from vctrl to vss, and the
* preset gates.
* Ports: vdd vss vctrl preset vmid
*
* Values (one line each; set from the measured Kvco, doc/loop.md): R = 1.975 kOhm, C1 = 100 pF,
* C2 = 2.5 pF (C2 = C1/40), each scaled by the corner's rfac / cfac. The node between R and C1 is c1, so a
* bench can start the filter charged with .ic v(x....c1).
*
* Preset (preset = 1): a transmission gate ties vctrl to vmid and a second one bypasses R, so
* C1 charges from vmid's source with no R in the way. The vmid gate is two transmission
* gates in series: when off, the inner node mp floats between them, and the device on the
* vctrl side sees almost no drain-source voltage and a negative gate-source voltage whatever
* vmid does, so it leaks little out of vctrl in standby. presetb is made here from preset by
* an inverter.
* Sizes (design review R15): the gates pass ~0.4 V with only 0.27 to 0.40 V of gate drive on
* either half, ~13 kOhm a fin for one transmission gate at slow (scratch .op, one 1-fin gate at
* 0.38 V, slow). The whole path that charges C1 (vmid's source, both vmid gates, the bypass in
* parallel with R) is 603 / 850 / 429 Ohm at tt / slow / fast, of which vmid's source is
* 464 / 659 / 333 Ohm; vctrl settles from 0 V to 1 mV of vmid in 381 / 620 / 224 ns (preset
* bench, `signoff sim signoff/mulvane.toml preset --corner C`, on 706563f with this filter;
* 584 / 828 / 414 Ohm and 373 / 609 / 219 ns before the bypass's 2 x 10 Ohm, R39). In standby
* the stacked vmid gate and the bypass leak 0.52 / 0.79 / 0.68 nA out of vctrl at 0.40 V (same
* bench, the gates' share of leak_na), under the 5 nA budget; the first cut's 8 / 4 fins gave 5.4 kOhm
* and 3.6 us at slow (doc/notes/preset-path.md). Cost: ~4 mV of charge injected into vctrl
* when preset falls (inject_mv), which the loop's first cycles take out.
.subckt lpf vdd vss vctrl preset vmid
R1 vctrl c1 {1.975k*rfac}                        $ zeta ~1.5 at the measured Kvco with Icp = 40 uA (doc/loop.md); 2.0k less 1.25 %: centres the bandwidth's spread over corners and doubled wire in 6 to 18 MHz (6.76 MHz at slow, 17.57 at tt with the wire doubled before; 6.66 and 17.31 after: doc/notes/wire2-bandwidth-margin.md)
C1 c1 vss {100p*cfac}
C2 vctrl vss {2.5p*cfac}
*
* presetb
Ni_n presetb preset vss vss nmos_lvt nfin=8 l=21n    $ preset inverter: drives the three gates' 704 PMOS fins
Ni_p presetb preset vdd vdd pmos_lvt nfin=8 l=21n    $ same
*
* vmid gate: two transmission gates in series, vctrl - mp - vmid
Nva_n vctrl preset mp vss nmos_lvt nfin=256 l=21n      $ 256 fins: ~50 Ohm at slow, small beside vmid's 659 Ohm
Nva_p vctrl presetb mp vdd pmos_lvt nfin=256 l=21n     $ p side of the same gate
Nvb_n mp preset vmid vss nmos_lvt nfin=256 l=21n       $ second gate in series: the stack cuts standby leakage (single gate ~1.8 nA a fin at slow)
Nvb_p mp presetb vmid vdd pmos_lvt nfin=256 l=21n      $ p side
*
* R bypass: vctrl - bv - gate - by - c1 (both ends at ~vctrl in standby: no leakage of note)
* The gate sits between nodes of its own, bv and by, 10 Ohm from vctrl and from c1 (design review
* R39). Every whole deck starts the filter charged with .ic on vctrl and c1, which holds both in
* the operating point; the gate was the one device wired across them, off at exactly 0 V drain to
* source, its internal drain and source nodes (ngspice's #t and #di) 1 mOhm from its terminals
* (1.0 uV at 1 mA, tt: the kit's rshd/rshs are 0). The loop and wake decks' operating points
* logged 'singular matrix: check node n.xpll.xlpf.nby_p#di' (or #t, or nby_n) in 27 of 36 decks
* (tt/slow/fast, six element orders each), 3 of 36 with bv and by, 0 of 24 with no bypass
* (doc/notes/lpf-bypass-op.md). In lock the gate is off and Rbv, Rby carry nothing: no load on
* vctrl; in preset they add 20 Ohm x rfac to the gate's ~70 Ohm (slow).
Nby_n bv preset by vss nmos_lvt nfin=192 l=21n         $ 192 fins: ~70 Ohm at slow, beside R's 2.4 kOhm; one gate, no stack needed
Nby_p bv presetb by vdd pmos_lvt nfin=192 l=21n        $ p side
Rbv vctrl bv {10*rfac}                                  $ the gate's vctrl end on a node that the .ic on vctrl does not hold (R39)
Rby by c1 {10*rfac}                                     $ the same at the c1 end; both: the path 828 -> 850 Ohm at slow, settling 609 -> 620 ns
*
* wire loads of the local nets
Cw_c1 c1 vss {cwire}
Cw_bv bv vss {cwire}
Cw_by by vss {cwire}
Cw_mp mp vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
