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
* parallel with R) is 584 / 828 / 414 Ohm at tt / slow / fast, of which vmid's source is
* 464 / 659 / 333 Ohm; vctrl settles from 0 V to 1 mV of vmid in 373 / 609 / 219 ns (preset
* bench, `signoff sim signoff/mulvane.toml preset --corner C`). In standby the stacked vmid
* gate and the bypass leak 0.52 / 0.79 / 0.68 nA out of vctrl at 0.40 V (same bench, the
* gates' share of leak_na), under the 5 nA budget; the first cut's 8 / 4 fins gave 5.4 kOhm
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
* R bypass: vctrl - c1 (both ends at ~vctrl in standby: no leakage of note)
Nby_n vctrl preset c1 vss nmos_lvt nfin=192 l=21n      $ 192 fins: ~70 Ohm at slow, beside R's 2.4 kOhm; one gate, no stack needed
Nby_p vctrl presetb c1 vdd pmos_lvt nfin=192 l=21n     $ p side
*
* wire loads of the local nets
Cw_c1 c1 vss {cwire}
Cw_mp mp vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
