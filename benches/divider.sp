* Mulvane divider bench: divider buffer + div2 + div678 against the ring's reachable top
*
* The divider bench of benches/divider.py as a plain deck, for signoff as a deck bench (deck =
* "benches/divider.sp", post = "env PYTHONPATH=. python3 benches/divider_post.py", cells bias
* reg ring buf div2 div678); signoff supplies {vdd}, {rfac}, {cfac}, {cwire}, the models, .temp
* and the cells. The post script reads the chains' waveforms for the figures of whole edge lists
* (count_errors, f_div_max_ghz, headroom_pct) and prints cpu_s. Same figures as the script at tt
* (doc/notes/div-deck.md). Not the signed-off bench yet: at fast the chains stop at the 2.5 ps
* step ("timestep too small" on the clock driver at 0.70 ns); the script then runs them again at
* 1.25 ps, and a deck can't, since signoff voids a run whose log holds an ngspice stop.
*
* Two circuits in one deck, run one after the other (.if on the parameter part):
*  1 ring_top: bias + regulator + ring + both buffers (the regulator-and-ring deck of the ring
*    bench) at the top band (7), vctrl at the pump's upper limit vdd - 0.12 V through the loop
*    filter's R and C2; 5 ps largest step, reltol 1e-4.
*    f_ring_top: 20 cycles of outp at vdd/2 after 1.6 ns.
*  2 chains (alterparam ftop and part = 2, then reset, which reads the deck again with part 2
*    in place of part 1): three chains side by side, one for each N (12, 14, 16): a divider buffer, div2,
*    div678 and a detector-sized load on fb. The buffers' inputs are a complementary clock pair
*    through two kit inverters (INVx2) on vsw = vdd - 0.12 V, the ring's supply at its top, so
*    a buffer sees the ring's swing. 71 cycles at 4 GHz (the buffers settle, rstb is released at
*    1 ns, 3 count cycles of N = 16 follow), then 24 input periods at each of 0.9, 1.0, 1.1,
*    1.25, 1.5, 2.0 and 2.5 times f_ring_top. 2.5 ps largest step, 10 GOhm from every node to
*    ground (the OSDI transistors add no gmin; at -40 C the TSPC nodes that float while the
*    clock is high leave the operating point singular, doc/notes/div-op-floating-nodes.md).
*
* Figures (at the dividers' pins, vdd/2 crossings; rel = rstb's rise, run = div2's internal
* release, the fall of its rstc):
*   f_ring_top_ghz            ring at the top band, vctrl = vdd - 0.12 V
*   first_fb_delay_nNN_ps     rel to the first fb rise, 4 GHz
*   first_fb_excess_nNN_ps    that delay less N input periods
*   div_delay_nNN_ps          N-th rising clock edge at div2's pin after run to that fb rise
*   fb_duty_nNN_pct           fb high time over its period, mean of the fb cycles that end by
*                             17.1 ns (3 count cycles of N = 16 after the first fb rise)
*   release_phase_ps          rel to the first rising clock edge after it, N = 16
*   sample_margin_ps          rel to the nearest falling clock edge (div2's synchroniser samples
*                             rstb there), N = 16
*   run_lag_ps                the falling clock edge before run to run, N = 16
*   run_margin_ps             run to the nearest rising clock edge, least of the three chains
*   idiv_ua                   div2 + div678 supply current at 4 GHz, N = 16, over 5.1 to 17.1 ns

.param ftop = 5e9          $ the ring's top frequency: set from run 1 before run 2
.param part = 1           $ 1: the ring at its top (run 1); 2: the chains (run 2)

* ---- kit inverters, written plainly: the kit's INVx1 / INVx2 devices (fins, L) with the cell's
* extracted capacitance lumped at its pins (benches/drive.py); every control reaches its pin
* through two of them from a source with 20 ps edges
.subckt inv1 a y vdd
Nn y a 0 0 nmos_lvt nfin=3 l=20n
Np y a vdd vdd pmos_lvt nfin=3 l=20n
Ca a 0 0.13f
Cy y 0 0.113f
Cay a y 0.08f
.ends inv1
.subckt inv2 a y vdd
Nn y a 0 0 nmos_lvt nfin=6 l=20n
Np y a vdd vdd pmos_lvt nfin=6 l=20n
Ca a 0 0.23f
Cy y 0 0.046f
Cay a y 0.146f
.ends inv2

Vdd vdd 0 {vdd}

* ======== part 1: regulator and ring at the top band ========
.if (part == 1)
Ven_src en_src 0 {vdd}
Xen1 en_src en_b vdd inv1
Xen2 en_b en vdd inv1
Vring_en_src ring_en_src 0 PWL(0 0 0.1n 0 0.12n {vdd})
Xrg1 ring_en_src ring_en_b vdd inv1
Xrg2 ring_en_b ring_en vdd inv1
Vband_src band_src 0 {vdd}                   $ band 7: all three bits high
Xbd2a band_src band2_b vdd inv1
Xbd2b band2_b band2 vdd inv1
Xbd1a band_src band1_b vdd inv1
Xbd1b band1_b band1 vdd inv1
Xbd0a band_src band0_b vdd inv1
Xbd0b band0_b band0 vdd inv1
* bias: ib_reg feeds the regulator; the pump's diode as a 4-fin 2x-L NMOS
Xbias vdd 0 en ib_cp ib_reg bias
Nd_cp ib_cp ib_cp 0 0 nmos_lvt nfin=4 l=42n
* vctrl at the pump's upper limit through the loop filter's resistor into its shunt capacitor
Vc vcs 0 {vdd-0.12}
Rc vcs vctrl {1.975k*rfac}
Cc2 vctrl 0 {2.5p*cfac}
Xreg vdd 0 en ib_reg vctrl vring reg
Xring vdd vring 0 ring_en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 ring
* output buffer into the link's 20 fF, divider buffer into the div2 clock pin (2 fF)
Xbout vdd 0 en p0 n0 outp outn buf
Xbdiv vdd 0 en p2 n2 dclk dclkb buf
Cop outp 0 {20f*cfac}
Con outn 0 {20f*cfac}
Cdp dclk 0 {2f*cfac}
Cdn dclkb 0 {2f*cfac}
* the Q buffer on p2/n2 and the dummy on p0/n0, each into 20 fF, as in the top level
Xbq vdd 0 en p2 n2 outq outqn buf
Xbdum vdd 0 en p0 n0 dmp dmn buf
Coq outq 0 {20f*cfac}
Coqn outqn 0 {20f*cfac}
Cdmp dmp 0 {20f*cfac}
Cdmn dmn 0 {20f*cfac}
Cw_vctrl vctrl 0 {cwire}
Cw_vring vring 0 {cwire}
Cw_ib_cp ib_cp 0 {cwire}
Cw_ib_reg ib_reg 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_dclk dclk 0 {cwire}
Cw_dclkb dclkb 0 {cwire}
Cw_outq outq 0 {cwire}
Cw_outqn outqn 0 {cwire}
Cw_dmp dmp 0 {cwire}
Cw_dmn dmn 0 {cwire}
Cw_p0 p0 0 {cwire}
Cw_n0 n0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_n3 n3 0 {cwire}
.endif

* ======== part 2: three divider chains ========
.if (part == 2)
* clock: 71 cycles at 4 GHz, the first rising source edge at 0.68 of a period (rstb's source
* edge, 1 ns, then reaches the pins in the middle of a high half, a quarter period from the
* falling edge on which div2's synchroniser takes it), then 24 periods at each step of the
* ring's top. Each segment is one PULSE of NP cycles (50 % duty, 20 ps source edges, or a
* sixth of the period where shorter), all in series: the segments follow with no gap.
.param tnom = 250p
.param d0 = {0.68*tnom}
.param ts1 = {d0 + 71*tnom}
.param pr1 = {1/(0.90*ftop)}  ts2 = {ts1 + 24*pr1}
.param pr2 = {1/(1.00*ftop)}  ts3 = {ts2 + 24*pr2}
.param pr3 = {1/(1.10*ftop)}  ts4 = {ts3 + 24*pr3}
.param pr4 = {1/(1.25*ftop)}  ts5 = {ts4 + 24*pr4}
.param pr5 = {1/(1.50*ftop)}  ts6 = {ts5 + 24*pr5}
.param pr6 = {1/(2.00*ftop)}  ts7 = {ts6 + 24*pr6}
.param pr7 = {1/(2.50*ftop)}
.param e1 = {min(20p, pr1/6)}  e2 = {min(20p, pr2/6)}  e3 = {min(20p, pr3/6)}
.param e4 = {min(20p, pr4/6)}  e5 = {min(20p, pr5/6)}  e6 = {min(20p, pr6/6)}
.param e7 = {min(20p, pr7/6)}
Vck0 ckp_src ck1 PULSE(0 {vdd} {d0} 20p 20p {tnom/2-20p} {tnom} 71)
Vck1 ck1 ck2 PULSE(0 {vdd} {ts1} {e1} {e1} {pr1/2-e1} {pr1} 24)
Vck2 ck2 ck3 PULSE(0 {vdd} {ts2} {e2} {e2} {pr2/2-e2} {pr2} 24)
Vck3 ck3 ck4 PULSE(0 {vdd} {ts3} {e3} {e3} {pr3/2-e3} {pr3} 24)
Vck4 ck4 ck5 PULSE(0 {vdd} {ts4} {e4} {e4} {pr4/2-e4} {pr4} 24)
Vck5 ck5 ck6 PULSE(0 {vdd} {ts5} {e5} {e5} {pr5/2-e5} {pr5} 24)
Vck6 ck6 ck7 PULSE(0 {vdd} {ts6} {e6} {e6} {pr6/2-e6} {pr6} 24)
Vck7 ck7 0 PULSE(0 {vdd} {ts7} {e7} {e7} {pr7/2-e7} {pr7} 24)
* the complement: vdd less the same clock
Ecn ckn_src 0 vdd ckp_src 1
* the clock drive runs at the ring's supply at its top: the buffers see its swing
Vsw vsw 0 {vdd-0.12}
Xckp1 ckp_src ckp_b vsw inv2
Xckp2 ckp_b ckp vsw inv2
Xckn1 ckn_src ckn_b vsw inv2
Xckn2 ckn_b ckn vsw inv2
* rstb released at 1 ns (run 2), the divide ratio bits
Vrstb_src rstb_src 0 PWL(0 0 1n 0 1.02n {vdd})
Xrs1 rstb_src rstb_b vdd inv2
Xrs2 rstb_b rstb vdd inv2
Vlo_src lo_src 0 0
Xlo1 lo_src lo_b vdd inv1
Xlo2 lo_b lo vdd inv1
Vhi_src hi_src 0 {vdd}
Xhi1 hi_src hi_b vdd inv1
Xhi2 hi_b hi vdd inv1
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_lo lo 0 {cwire}
Cw_hi hi 0 {cwire}
* each chain: buffer, div2, div678 (dividers on their own supply), the detector's fb input
* (2 + 3 fins of gate, its flip-flop's clocked pair); nsel = (0,0), (0,1), (1,0) for 12, 14, 16
Vdiv12 vdiv12 0 {vdd}
Xbuf12 vdd 0 hi ckp ckn dclk12 dclkb12 buf
Xd2_12 vdiv12 0 dclk12 rstb q12 qb12 div2
Xd678_12 vdiv12 0 q12 rstb lo lo fb12 div678
Nfl12_p fbl12 fb12 vdd vdd pmos_lvt nfin=2 l=21n
Nfl12_n fbl12 fb12 0 0 nmos_lvt nfin=3 l=21n
Vdiv14 vdiv14 0 {vdd}
Xbuf14 vdd 0 hi ckp ckn dclk14 dclkb14 buf
Xd2_14 vdiv14 0 dclk14 rstb q14 qb14 div2
Xd678_14 vdiv14 0 q14 rstb lo hi fb14 div678
Nfl14_p fbl14 fb14 vdd vdd pmos_lvt nfin=2 l=21n
Nfl14_n fbl14 fb14 0 0 nmos_lvt nfin=3 l=21n
Vdiv16 vdiv16 0 {vdd}
Xbuf16 vdd 0 hi ckp ckn dclk16 dclkb16 buf
Xd2_16 vdiv16 0 dclk16 rstb q16 qb16 div2
Xd678_16 vdiv16 0 q16 rstb hi lo fb16 div678
Nfl16_p fbl16 fb16 vdd vdd pmos_lvt nfin=2 l=21n
Nfl16_n fbl16 fb16 0 0 nmos_lvt nfin=3 l=21n
Cw_dclk12 dclk12 0 {cwire}
Cw_dclkb12 dclkb12 0 {cwire}
Cw_q12 q12 0 {cwire}
Cw_qb12 qb12 0 {cwire}
Cw_fb12 fb12 0 {cwire}
Cw_fbl12 fbl12 0 {cwire}
Cw_dclk14 dclk14 0 {cwire}
Cw_dclkb14 dclkb14 0 {cwire}
Cw_q14 q14 0 {cwire}
Cw_qb14 qb14 0 {cwire}
Cw_fb14 fb14 0 {cwire}
Cw_fbl14 fbl14 0 {cwire}
Cw_dclk16 dclk16 0 {cwire}
Cw_dclkb16 dclkb16 0 {cwire}
Cw_q16 q16 0 {cwire}
Cw_qb16 qb16 0 {cwire}
Cw_fb16 fb16 0 {cwire}
Cw_fbl16 fbl16 0 {cwire}
.endif

.option method=trap

.control
* ---- run 1: the ring at its top
option reltol=1e-4
tran 5p 7.225n 0 5p
let vmid = v(vdd)[0]/2
meas tran t20 trig v(outp) val=$&vmid rise=1 td=1.6n targ v(outp) val=$&vmid rise=21 td=1.6n
let f_ring_top_ghz = 20/t20/1e9
print f_ring_top_ghz
let ftop = 20/t20
set ftop_v = "$&ftop"
rusage time
* ---- run 2: the chains, their clock stepped from the ring's top
alterparam ftop = $ftop_v
alterparam part = 2
reset
option reltol=1e-3 rshunt=1e10
let pr7 = 1/(2.5*ftop)
let tstop = 0.68*250p + 71*250p + 24*(1/0.9 + 1 + 1/1.1 + 1/1.25 + 1/1.5 + 1/2 + 1/2.5)/ftop + pr7
tran 2.5p $&tstop 0 2.5p
let vmid = v(vdd)[0]/2
meas tran idiv16 avg i(Vdiv16) from=5.1n to=17.1n
let idiv_ua = -idiv16*1e6
meas tran trel when v(rstb)=$&vmid rise=1
let tnom = 250p
let tend = 17.1n
let run_margin_ps = 1e9
foreach n 12 14 16
  meas tran trun when v(xd2_{$n}.rstc)=$&vmid fall=1
  meas tran tfb when v(fb$n)=$&vmid rise=1 td=$&trel
  meas tran tl when v(dclk$n)=$&vmid rise=$n td=$&trun
  let first_fb_delay_n{$n}_ps = (tfb - trel)*1e12
  let first_fb_excess_n{$n}_ps = (tfb - trel - $n*tnom)*1e12
  let div_delay_n{$n}_ps = (tfb - tl)*1e12
  print first_fb_delay_n{$n}_ps first_fb_excess_n{$n}_ps div_delay_n{$n}_ps
* fb duty: every fb cycle from the first rise after rel that ends by tend
  let k = 1
  let dsum = 0
  let dcnt = 0
  let go = 1
  while go > 0
    let k1 = k + 1
    meas tran ta when v(fb$n)=$&vmid rise=$&k td=$&trel
    meas tran tb when v(fb$n)=$&vmid rise=$&k1 td=$&trel
    if tb > tend
      let go = 0
    else
      meas tran tf when v(fb$n)=$&vmid fall=1 td=$&ta
      let dsum = dsum + (tf - ta)/(tb - ta)
      let dcnt = dcnt + 1
      let k = k1
    end
  end
  let fb_duty_n{$n}_pct = dsum/dcnt*100
  print fb_duty_n{$n}_pct
* the rising clock edges on either side of run (the clock runs at 4 GHz there)
  let tbefore = trun - tnom
  meas tran rb when v(dclk$n)=$&vmid rise=1 td=$&tbefore
  meas tran ra when v(dclk$n)=$&vmid rise=1 td=$&trun
  let m = (ra - trun)*1e12
  if (trun - rb)*1e12 < m
    let m = (trun - rb)*1e12
  end
  if m < run_margin_ps
    let run_margin_ps = m
  end
end
* N = 16: the release against div2's clock edges
let tbefore = trel - tnom
meas tran ra when v(dclk16)=$&vmid rise=1 td=$&trel
meas tran fa when v(dclk16)=$&vmid fall=1 td=$&trel
meas tran fb when v(dclk16)=$&vmid fall=1 td=$&tbefore
let release_phase_ps = (ra - trel)*1e12
let sample_margin_ps = (fa - trel)*1e12
if (trel - fb)*1e12 < sample_margin_ps
  let sample_margin_ps = (trel - fb)*1e12
end
meas tran trun when v(xd2_16.rstc)=$&vmid fall=1
let tbefore = trun - tnom
meas tran fr when v(dclk16)=$&vmid fall=1 td=$&tbefore
meas tran rr when v(dclk16)=$&vmid rise=1 td=$&fr
let run_lag_ps = (trun - fr)*1e12
print release_phase_ps sample_margin_ps idiv_ua
* the synchroniser must free the counter before the rising edge after the falling edge that
* took rstb: otherwise run_lag and run_margin are not printed and their rows fail
if rr > trun
  print run_lag_ps run_margin_ps
else
  echo div2 released past a rising clock edge: run_lag and run_margin not printed
end
wrdata chains.dat v(rstb) v(dclk12) v(fb12) v(xd2_12.rstc) v(dclk14) v(fb14) v(xd2_14.rstc) v(dclk16) v(fb16) v(xd2_16.rstc)
rusage time
.endc
.end
