* Mulvane loop filter: R in series with C1 from vctrl to vss, C2 from vctrl to vss, and the
* preset gates.
* Ports: vdd vss vctrl preset vmid
*
* Values (one line each; set from the measured Kvco, doc/loop.md): R = 2.0 kOhm, C1 = 100 pF,
* C2 = 2.5 pF (C2 = C1/40), each scaled by the corner's rfac / cfac. The node between R and C1 is c1, so a
* bench can start the filter charged with .ic v(x....c1).
*
* Preset (preset = 1): a transmission gate ties vctrl to vmid and a second one bypasses R, so
* C1 charges from vmid's source (<= 1 kOhm) with no 2 kOhm in the way. The vmid gate is two
* transmission gates in series: when off, the inner node mp floats between them, and the
* device on the vctrl side sees almost no drain-source voltage and a negative gate-source
* voltage whatever vmid does, so it leaks little out of vctrl in standby. presetb is made here
* from preset by an inverter.
.subckt lpf vdd vss vctrl preset vmid
R1 vctrl c1 {2.0k*rfac}                          $ zeta ~1.5 at the measured Kvco with Icp = 40 uA (doc/loop.md)
C1 c1 vss {100p*cfac}
C2 vctrl vss {2.5p*cfac}
*
* presetb
Ni_n presetb preset vss vss nmos_lvt nfin=8 l=21n    $ preset inverter: drives ~350 fins of PMOS gate
Ni_p presetb preset vdd vdd pmos_lvt nfin=8 l=21n    $ same
*
* vmid gate: two transmission gates in series, vctrl - mp - vmid
Nva_n vctrl preset mp vss nmos_lvt nfin=256 l=21n      $ 8 fins each side: a few 100 Ohm beside vmid's 1 kOhm (estimate, not yet simulated)
Nva_p vctrl presetb mp vdd pmos_lvt nfin=256 l=21n     $ p side of the same gate
Nvb_n mp preset vmid vss nmos_lvt nfin=256 l=21n       $ second gate in series: the stack cuts standby leakage
Nvb_p mp presetb vmid vdd pmos_lvt nfin=256 l=21n      $ p side
*
* R bypass: vctrl - c1 (both ends at ~vctrl in standby: no leakage of note)
Nby_n vctrl preset c1 vss nmos_lvt nfin=192 l=21n      $ half the vmid gate's fins: it carries the same current without the stack
Nby_p vctrl presetb c1 vdd pmos_lvt nfin=192 l=21n     $ p side
*
* wire loads of the local nets
Cw_c1 c1 vss {cwire}
Cw_mp mp vss {cwire}
Cw_presetb presetb vss {cwire}
.ends lpf
