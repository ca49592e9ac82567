* Mulvane vmid: the level at which the band search counts and to which the filter is preset.
* Ports: vdd vss preset vmid
*
* vmid follows the lock's own temperature slope (design review R34, R40). In lock f = N x 250 MHz,
* so the lock voltage moves as dv/dT = -(df/dT)/(df/dv) of the held band: -0.47 to -0.61 mV/C
* over -40 to 125 C (slow -0.47 to -0.49, tt -0.51 to -0.55, fast -0.53 to -0.61; the ring
* bench's dvdt_n*_mv_c on the former vmid, `signoff sim signoff/mulvane.toml ring --corner C`,
* bench of 706563f, cell of f08a3a4). The search picks the slowest band that reaches the
* target at vmid, so the lock starts at most one band step (about 35 mV) below vmid; with vmid
* on the lock's slope, the lock's place then depends on the present temperature only, whatever
* the temperature of the search. A level flat in temperature (the former 0.58 vdd divider,
* 0.411 / 0.382 / 0.439 V at tt / slow / fast) needs twice the drift.
*
* Circuit: vmid is the drop of two diode-connected NMOS in series (Nd1 over Nd2), fed from vdd
* through R1 while preset = 1, with R4 across them. Each runs 64 to 70 uA in 256 fins (about
* 0.25 uA a fin, below the device's zero-temperature-coefficient gate drive, where Vgs falls as
* the die heats): 2 Vgs = 0.430 V at tt, 25 C, with a slope of -0.46 mV/C from -40 to 25 C
* and -0.53 mV/C from 25 to 125 C, which bends the way the lock's slope bends (-0.47 to -0.49
* cold, -0.55 to -0.59 hot at tt). R1 sets the pair's current and, through the pair's
* small-signal resistance (~1 kOhm at tt, from the 472 Ohm source below), a share of vdd:
* dvmid/dvdd = 0.37 at tt, 25 C. R4 takes 143 uA, so
* the pair's current density (and its slope) is set apart from R1's share. In the form
* vmid = k1 vdd + k2 Vgs(T): k1 = 0.37, k2 Vgs = 0.43 - 0.37 x 0.70 = 0.17 V at tt, 25 C.
* Scratch .op of this subcircuit at each process's corner vdd and rfac, vmid at -40 / 25 / 125 C:
*   tt, 0.700 V: 0.4600 / 0.4298 / 0.3771 V   source 472 Ohm at 25 C
*   ss, 0.665 V: 0.4480 / 0.4226 / 0.3737 V   source 597 Ohm at 125 C (659 before)
*   ff, 0.735 V: 0.4688 / 0.4365 / 0.3833 V   source 353 Ohm at -40 C
* Process tracking at 25 C and 0.665 V: ss 0.4226, tt 0.4161, ff 0.4116 V (higher where the
* ring is slow, as the threshold of the pair).
* The levels at the corners (search temperatures): the lock starts up to ~35 mV below vmid and
* moves by the slopes above over the ramp, with 20 mV kept from 0.30 and 0.50 V:
*   slow (ss, 125 C, to -40 C): vmid + 82 <= 480 mV and vmid - 35 >= 320 mV: 355 to 398 mV;
*     0.374 V
*   tt (25 C, to both ends): vmid + 31 <= 480 mV and vmid - 35 - 59 >= 320 mV: 414 to 449 mV;
*     0.430 V
*   fast (ff, -40 C, to 125 C): the ~90 mV fall asks for vmid near the top, <= 480 mV; 0.469 V
*     (with the cell of f08a3a4 every N at fast takes band 1, the lowest the search tries,
*     whatever vmid is: the fast margin is the bank's, design review R43).
* Source impedance while preset = 1: R1 || R4 || the pair plus the top switch and the pass
* gate, 472 / 597 / 353 Ohm at tt / slow / fast (scratch .op above); the preset bench
* (`signoff sim signoff/mulvane.toml preset --corner C`, lpf of fe8b252 with this block) reads
* vmid_ohm 480 / 608 / 359 Ohm, path_ohm 624 / 796 / 460 Ohm (R15: <= 1 kOhm at slow),
* settle_ns 447 / 636 / 282 ns, leak_na 0.52 / 0.82 / 0.68 nA, droop_mv 0.05 / 0.07 / 0.08 mV;
* the startup bench's vctrl_err_mv +0.001 / -0.003 / +0.002 mV (vctrl at vmid when the ring is
* released). A search at the other end gives the same bands: at slow with the die at -40 C
* (`--at temp=-40`, vmid 0.448 V) N = 12 / 14 / 16 take bands 2 / 5 / 7, as at 125 C, and the
* window margin is 50.2 mV either way.
* Static current while preset = 1: 208 / 174 / 265 uA at tt / slow / fast (scratch .op), for a
* preset only; with preset = 0 the top switch leaks 2.8 nA at tt, 118 nA at slow (scratch .op).
* preset = 0: the top switch and the pass gate are off and mid is grounded by Npd_mid, so the
* pair carries nothing, R4 and the pair need no switch of their own, and the off pass gate is
* reverse-biased (doc/notes/vmid-off-leakage.md). Its leakage reaches vctrl only through the
* filter's stacked vmid gate (preset bench, leak_na).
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
* top switch and feed
Nsw_p top presetb vdd vdd pmos_lvt nfin=48 l=42n    $ ~200 Ohm at 208 uA (42 mV at tt): small beside R1; 2x L halves its off leakage, the block's standby current
Cw_top top vss {cwire}
R1 top mid {1100*rfac}                              $ the pair's feed: sets vmid's share of vdd (0.37) and, with R4, the level 0.430 V at tt, 25 C
Cw_mid mid vss {cwire}
R4 mid vss {3000*rfac}                              $ takes 143 uA at tt: holds the pair at ~0.25 uA a fin, where its slope is the lock's (-0.5 mV/C)
* diode pair: vmid = Vgs(Nd1) + Vgs(Nd2)
Nd1 mid mid dd dd nmos_lvt nfin=256 l=21n           $ 256 fins at 64 uA: 0.215 V, below the zero-TC drive; body on its source (tied to vss the .op from 0 V went astray at ss, 125 C)
Cw_dd dd vss {cwire}
Nd2 dd dd vss vss nmos_lvt nfin=256 l=21n           $ the pair's second half: twice the slope of one device at the same density
* pass gate to the output: PMOS only. Off, its gate sits at vdd and both its terminals at or
* below 0.47 V (mid is grounded by Npd_mid), so it is reverse-biased by >= 0.2 V and leaks
* little into vctrl. An NMOS half would sit at Vgs = 0 against mid = 0 V and leak more.
Ntg_p vmid presetb mid vdd pmos_lvt nfin=512 l=21n  $ Vsg 0.37 to 0.47 V when on: tens of Ohm; its off leakage is behind the filter's stacked gate
Npd_mid mid presetb vss vss nmos_lvt nfin=1 l=21n   $ grounds mid when off: keeps the pass gate reverse-biased and the pair off
.ends vmid
