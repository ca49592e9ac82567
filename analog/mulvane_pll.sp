* Mulvane: 4 GHz integer-N supply-regulated ring PLL, top level (wiring only).
* Not a listed cell: benches .include it after $SIGNOFF_NETLIST, which holds the leaf blocks.
* Ports: vdd vss ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset div_run
*        pfd_rstb outp outn fb lup ldn outq outqn
* ring_en is added to the plan's port list: the ring's enable holds p0 low and n0 high until
* the control logic has seen vring settle after reg_en, so that the ring cannot wake latched.
* buf_en (design review R14) parks every buffer with defined outputs and no static current; the
* logic raises it with ring_en, four reference edges before the dividers are released (R16).
* outq/outqn (the specification, "Later work"): the Q output, a third buffer on p2/n2, 90 degrees
* behind outp/outn; added at the end of the port list. A dummy buffer on p0/n0, its outputs
* loaded as the Q buffer's (20 fF each side), gives stage 0 the same two buffer inputs as stage 2,
* so that I to Q (stages 1 and 2) spans one loaded and one bare stage, as Q to I-bar (stages 3
* and 0) does. The ring's fixed load Cf gives the added input's capacitance back (analog/ring.sp).
* Every local net carries {cwire} of estimated wire load.
.subckt mulvane_pll vdd vss ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset
+ div_run pfd_rstb outp outn fb lup ldn outq outqn
* bias: resistor-referenced currents, off in standby with the regulator
Xbias vdd vss reg_en ib_cp ib_reg bias
* centre-of-window reference for the filter's preset
Xvmid vdd vss preset vmid vmid
* detector, pump, filter
Xpfd vdd vss ref fb pfd_rstb up upb dn dnb lup ldn pfd
Xcp vdd vss up upb dn dnb cp_en ib_cp vctrl cp
Xlpf vdd vss vctrl preset vmid lpf
* regulator: vring follows vctrl
Xreg vdd vss reg_en ib_reg vctrl vring reg
* ring oscillator and its band bank
Xring vdd vring vss ring_en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 ring
* output buffer (drives the link's 20 fF, outside this cell) and the divider's buffer
Xbout vdd vss buf_en p0 n0 outp outn buf
Xbdiv vdd vss buf_en p2 n2 dclk dclkb buf
* Q buffer (the link's 20 fF, outside this cell) and the dummy on p0/n0 with the same load inside
Xbq vdd vss buf_en p2 n2 outq outqn buf
Xbdum vdd vss buf_en p0 n0 dmp dmn buf
Cdm_p dmp vss {20f*cfac}                  $ as the link's load on outq
Cdm_n dmn vss {20f*cfac}                  $ as the link's load on outqn
* dividers: /2 then /6,7,8; div_run is their asynchronous reset (low = held)
Xd2 vdd vss dclk div_run q2 q2b div2
Xd678 vdd vss q2 div_run nsel1 nsel0 fb div678
* wire loads of the local nets
Cw_ib_cp ib_cp vss {cwire}
Cw_ib_reg ib_reg vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vring vring vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_dclk dclk vss {cwire}
Cw_dclkb dclkb vss {cwire}
Cw_dmp dmp vss {cwire}
Cw_dmn dmn vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2b q2b vss {cwire}
.ends mulvane_pll
