* Mulvane vmid: centre-of-window reference for the filter's preset (about 0.40 V).
* Ports: vdd vss preset vmid
*
* A low-impedance resistor divider of vdd, switched on by preset, reaches vmid through a wide
* PMOS pass gate. The divider's ratio is exact (ideal resistors) and no DC current flows in
* the pass gate, so vmid ~0.58 vdd: 0.411 / 0.382 / 0.439 V at tt / slow / fast (reg bench).
* It follows vdd, not the ring's mid-band need (which rises at ss): the band search corrects.
* Source impedance while preset = 1: R1 || R2 = 236 Ohm * rfac plus the switches and the pass
* gate: 464 / 659 / 333 Ohm at tt / slow / fast (preset bench, vmid_ohm); with the filter's
* gates the whole preset path is 584 / 828 / 414 Ohm (design review R15: <= 1 kOhm at slow).
* Most of it is the divider and its switches (at slow 380 Ohm in the top switch and 612 Ohm in
* the bottom one, large-signal, scratch .op): they set vmid's ratio, which the band search's
* figures were taken at, so they stay; only the pass gate (no DC current: vmid unchanged) was
* widened, from 256 fins at 2x L to 512 fins at L = 21 nm: vmid's source went from 790 to
* 659 Ohm at slow (reg bench's vmid_rout_ohm before, preset bench's vmid_ohm now).
* Static current while preset = 1: the divider's, about vdd / (1 kOhm * rfac), for a preset
* only.
* preset = 0: both divider switches and the gate are off: no static current but leakage
* (4 nA at tt, 121 nA at slow), and the divider's middle node is grounded, so the off pass gate
* is reverse-biased (doc/notes/vmid-off-leakage.md). Its leakage reaches vctrl only through
* the filter's stacked vmid gate, which sets the leakage out of vctrl (preset bench).
* vmid itself is not parked in standby: held at vss it dragged the filter's stack node down
* and the inner gate leaked 10.8 nA out of vctrl at tt, 195 nA at slow (at vdd: -9.0 and
* -272 nA), against 0.5 to 0.8 nA floating (scratch .op of the preset bench's leak deck);
* floating, it settles at 0.18-0.31 V and its point runs without a shunt
* (the note "cp: floating nodes of the disabled pump at -40 C").
.subckt vmid vdd vss preset vmid
* preset inverter
Npi_n presetb preset vss vss nmos_lvt nfin=3 l=21n    $ drives the top switch and the pass gate (560 fins of gate: a slow edge, harmless in a 1 us preset)
Npi_p presetb preset vdd vdd pmos_lvt nfin=4 l=21n    $ ~equal rise and fall
Cw_presetb presetb vss {cwire}
* switched divider
Nsw_p top presetb vdd vdd pmos_lvt nfin=48 l=42n    $ 380 Ohm large-signal at slow: part of vmid's ratio, kept; 2x L halves its off leakage (the block's 121 nA at slow)
Cw_top top vss {cwire}
R1 top mid {440*rfac}
Cw_mid mid vss {cwire}
R2 mid bot {510*rfac}
Cw_bot bot vss {cwire}
Nsw_n bot preset vss vss nmos_lvt nfin=16 l=21n     $ 612 Ohm large-signal at slow (scratch .op): part of vmid's ratio, kept
* pass gate to the output: PMOS only. Off, its gate sits at vdd and both its terminals at or
* below 0.5 V (mid is grounded by Npd_mid), so it is reverse-biased by >= 0.16 V and leaks
* little into vctrl. An NMOS half would sit at Vgs = 0 against mid = 0 V and leak more.
Ntg_p vmid presetb mid vdd pmos_lvt nfin=512 l=21n  $ Vsg ~0.4 V when on: ~46 Ohm at slow; its off leakage is behind the filter's stacked gate
Npd_mid mid presetb vss vss nmos_lvt nfin=1 l=21n   $ grounds mid when off: keeps the pass gate reverse-biased
.ends vmid
