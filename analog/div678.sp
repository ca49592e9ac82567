* Mulvane div678: TSPC counter dividing by 6, 7 or 8, with asynchronous reset.
* Ports: vdd vss clk rstb nsel1 nsel0 fb
*   clk         : div2's q (the ring frequency / 2), counted on its rising edges.
*   rstb        : div_run; 0 holds the counter (asynchronous), 1 counts.
*   nsel1 nsel0 : 00 -> /6, 01 -> /7, 10 -> /8 (11 also gives /8); static while counting.
*   fb          : to the detector; rises once per count cycle.
*
* A four-stage Johnson (twisted-ring) counter of TSPC flip-flops q0 -> q1 -> q2 -> q3 whose
* feedback is one AOI22 gate:  d0 = !( q2 & a | q3 & b ),  a = !nsel1,  b = nsel1 | nsel0.
*   /6: d0 = !q2            (three-stage ring: 1000 1100 1110 0111 0011 0001, q3 idle)
*   /7: d0 = !(q2 | q3)     (1000 1100 1110 0111 0011 0001 0000)
*   /8: d0 = !q3            (1000 1100 1110 1111 0111 0011 0001 0000)
* fb = q0 (through its own inverter): duty 3/6, 3/7, 4/8. Each state's next state only needs
* the AOI22 between two flip-flops, so the counter keeps up with div2 well past the ring's top.
*
* Reset state q0..q3 = 1000, the state just after fb rose. div2's reset holds its q high and
* its q rises first on the second ring edge after release, and every second ring edge after
* that; the counter leaves 1000 on that edge and comes back to it (fb rises) on its M-th edge,
* which is ring edge 2M = N: the first fb edge comes N ring periods after the release, less
* the time from the release to the first ring edge, plus the two dividers' delays.
*
* Each flip-flop (Yuan-Svensson TSPC, 9 devices): stage 1 x = !d while clk is low; stage 2 y
* precharged while clk is low, pulled low at the rising edge if x = 1; stage 3 s = !y while clk
* is high, held while low; q = !s. Reset, static so that it holds with the clock stopped:
*   flip-flop 0 (reset q0 = 1): s0 held low (Nrs0), y0 held high (Pry0); the stage-2 stack
*     cannot fight y0 because d0 = 1 (q2 = q3 = 0) keeps x0 low.
*   flip-flops 1-3 (reset q = 0): y held low (Nry), its precharge opened (Prp), so P4 holds s
*     high and N5 is off.
* Releasing while clk is high (div2 holds q = 1 in reset) changes nothing until clk's next
* rising edge; releasing while it is low only refills y.
*
* Sizes: 2 fins on the evaluate paths (x -> y -> s), 1 fin on x's pull-down (the slowest path
* into the next stage's x after a clock edge keeps the hold race on the safe side: y falls
* before a changing d can lower x), 1 fin for reset and decode devices (static). L = 21 nm,
* the kit's default: a divider's noise is divided down, so speed comes before a longer L (with
* the stock cells' 20 nm a small deck of these cells stopped where 21 nm ran: notes/div-timestep).
.subckt div678 vdd vss clk rstb nsel1 nsel0 fb
* internal reset, active high
Nrsti_p rst rstb vdd vdd pmos_lvt nfin=1 l=21n    $ reset inverter: 6 small static gates
Nrsti_n rst rstb vss vss nmos_lvt nfin=1 l=21n    $ reset inverter
* ratio decode: a = !nsel1, b = nsel1 | nsel0 (static)
Nda_p a nsel1 vdd vdd pmos_lvt nfin=1 l=21n       $ static decode, minimum
Nda_n a nsel1 vss vss nmos_lvt nfin=1 l=21n       $ static decode, minimum
Ndo_p1 mo nsel0 vdd vdd pmos_lvt nfin=1 l=21n     $ NOR(nsel1, nsel0), static, minimum
Ndo_p2 bn nsel1 mo vdd pmos_lvt nfin=1 l=21n      $ NOR, series PMOS
Ndo_n1 bn nsel0 vss vss nmos_lvt nfin=1 l=21n     $ NOR, parallel NMOS
Ndo_n2 bn nsel1 vss vss nmos_lvt nfin=1 l=21n     $ NOR, parallel NMOS
Ndb_p b bn vdd vdd pmos_lvt nfin=1 l=21n          $ b = !bn, static, minimum
Ndb_n b bn vss vss nmos_lvt nfin=1 l=21n          $ b = !bn
* feedback d0 = AOI22(q2, a, q3, b)
Nfa_p1 mf q2 vdd vdd pmos_lvt nfin=2 l=21n        $ AOI22 pull-up (q2 || a) in series with (q3 || b): 2 fins for a 2-high stack
Nfa_p2 mf a vdd vdd pmos_lvt nfin=2 l=21n         $ AOI22 pull-up
Nfa_p3 d0 q3 mf vdd pmos_lvt nfin=2 l=21n         $ AOI22 pull-up
Nfa_p4 d0 b mf vdd pmos_lvt nfin=2 l=21n          $ AOI22 pull-up
Nfa_n1 d0 q2 fn1 vss nmos_lvt nfin=1 l=21n        $ AOI22 pull-down q2 & a: d0 has a whole clk period
Nfa_n2 fn1 a vss vss nmos_lvt nfin=1 l=21n        $ AOI22 pull-down
Nfa_n3 d0 q3 fn2 vss nmos_lvt nfin=1 l=21n        $ AOI22 pull-down q3 & b
Nfa_n4 fn2 b vss vss nmos_lvt nfin=1 l=21n        $ AOI22 pull-down
* ---- flip-flop 0: d0 -> q0, reset to 1 ----
Np1_0 m0 d0 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 1 data PMOS, 2 fins for the 2-high stack
Np2_0 x0 clk m0 vdd pmos_lvt nfin=2 l=21n         $ stage 1 clocked PMOS
Nn1_0 x0 d0 vss vss nmos_lvt nfin=1 l=21n         $ stage 1 pull-down, 1 fin (hold race, see header)
Np3_0 y0 clk vdd vdd pmos_lvt nfin=1 l=21n        $ precharge, a whole half period to refill y0
Npry_0 y0 rstb vdd vdd pmos_lvt nfin=1 l=21n      $ reset: y0 high
Nn2_0 y0 x0 e0 vss nmos_lvt nfin=2 l=21n          $ evaluate, 2 fins: speed path
Nn3_0 e0 clk vss vss nmos_lvt nfin=2 l=21n        $ evaluate foot, 2 fins
Np4_0 s0 y0 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 3 pull-up: speed path (fb falls)
Nn5_0 s0 y0 g0 vss nmos_lvt nfin=2 l=21n          $ stage 3 pull-down: speed path (fb rises)
Nn4_0 g0 clk vss vss nmos_lvt nfin=2 l=21n        $ stage 3 clocked foot
Nrs_0 s0 rst vss vss nmos_lvt nfin=1 l=21n        $ reset: s0 low (q0 = 1)
Nq0_p q0 s0 vdd vdd pmos_lvt nfin=1 l=21n         $ q0 = !s0 into flip-flop 1 only
Nq0_n q0 s0 vss vss nmos_lvt nfin=1 l=21n         $ q0 driver
Nfb_p fb s0 vdd vdd pmos_lvt nfin=3 l=21n         $ fb = !s0 straight from stage 3: drives the detector's input and its wire
Nfb_n fb s0 vss vss nmos_lvt nfin=2 l=21n         $ fb driver, NMOS at 2/3 of the PMOS fins
* ---- flip-flop 1: q0 -> q1, reset to 0 ----
Np1_1 m1 q0 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 1 data PMOS
Np2_1 x1 clk m1 vdd pmos_lvt nfin=2 l=21n         $ stage 1 clocked PMOS
Nn1_1 x1 q0 vss vss nmos_lvt nfin=1 l=21n         $ stage 1 pull-down, 1 fin (hold race)
Nprp_1 p1 rst vdd vdd pmos_lvt nfin=2 l=21n       $ reset: opens the precharge; 2 fins in the 2-high stack
Np3_1 y1 clk p1 vdd pmos_lvt nfin=2 l=21n         $ precharge through Nprp_1
Nry_1 y1 rst vss vss nmos_lvt nfin=1 l=21n        $ reset: y1 low (so s1 high, q1 = 0)
Nn2_1 y1 x1 e1 vss nmos_lvt nfin=2 l=21n          $ evaluate, 2 fins
Nn3_1 e1 clk vss vss nmos_lvt nfin=2 l=21n        $ evaluate foot
Np4_1 s1 y1 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 3 pull-up
Nn5_1 s1 y1 g1 vss nmos_lvt nfin=2 l=21n          $ stage 3 pull-down
Nn4_1 g1 clk vss vss nmos_lvt nfin=2 l=21n        $ stage 3 clocked foot
Nq1_p q1 s1 vdd vdd pmos_lvt nfin=1 l=21n         $ q1 = !s1 into flip-flop 2
Nq1_n q1 s1 vss vss nmos_lvt nfin=1 l=21n         $ q1 driver
* ---- flip-flop 2: q1 -> q2, reset to 0 ----
Np1_2 m2 q1 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 1 data PMOS
Np2_2 x2 clk m2 vdd pmos_lvt nfin=2 l=21n         $ stage 1 clocked PMOS
Nn1_2 x2 q1 vss vss nmos_lvt nfin=1 l=21n         $ stage 1 pull-down, 1 fin (hold race)
Nprp_2 p2 rst vdd vdd pmos_lvt nfin=2 l=21n       $ reset: opens the precharge
Np3_2 y2 clk p2 vdd pmos_lvt nfin=2 l=21n         $ precharge through Nprp_2
Nry_2 y2 rst vss vss nmos_lvt nfin=1 l=21n        $ reset: y2 low (q2 = 0)
Nn2_2 y2 x2 e2 vss nmos_lvt nfin=2 l=21n          $ evaluate, 2 fins
Nn3_2 e2 clk vss vss nmos_lvt nfin=2 l=21n        $ evaluate foot
Np4_2 s2 y2 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 3 pull-up
Nn5_2 s2 y2 g2 vss nmos_lvt nfin=2 l=21n          $ stage 3 pull-down
Nn4_2 g2 clk vss vss nmos_lvt nfin=2 l=21n        $ stage 3 clocked foot
Nq2_p q2 s2 vdd vdd pmos_lvt nfin=1 l=21n         $ q2 into flip-flop 3 and the AOI22
Nq2_n q2 s2 vss vss nmos_lvt nfin=1 l=21n         $ q2 driver
* ---- flip-flop 3: q2 -> q3, reset to 0 ----
Np1_3 m3 q2 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 1 data PMOS
Np2_3 x3 clk m3 vdd pmos_lvt nfin=2 l=21n         $ stage 1 clocked PMOS
Nn1_3 x3 q2 vss vss nmos_lvt nfin=1 l=21n         $ stage 1 pull-down, 1 fin (hold race)
Nprp_3 p3 rst vdd vdd pmos_lvt nfin=2 l=21n       $ reset: opens the precharge
Np3_3 y3 clk p3 vdd pmos_lvt nfin=2 l=21n         $ precharge through Nprp_3
Nry_3 y3 rst vss vss nmos_lvt nfin=1 l=21n        $ reset: y3 low (q3 = 0)
Nn2_3 y3 x3 e3 vss nmos_lvt nfin=2 l=21n          $ evaluate, 2 fins
Nn3_3 e3 clk vss vss nmos_lvt nfin=2 l=21n        $ evaluate foot
Np4_3 s3 y3 vdd vdd pmos_lvt nfin=2 l=21n         $ stage 3 pull-up
Nn5_3 s3 y3 g3 vss nmos_lvt nfin=2 l=21n          $ stage 3 pull-down
Nn4_3 g3 clk vss vss nmos_lvt nfin=2 l=21n        $ stage 3 clocked foot
Nq3_p q3 s3 vdd vdd pmos_lvt nfin=1 l=21n         $ q3 into the AOI22 only
Nq3_n q3 s3 vss vss nmos_lvt nfin=1 l=21n         $ q3 driver
* wire loads of the local nets
Cw_rst rst vss {cwire}
Cw_a a vss {cwire}
Cw_mo mo vss {cwire}
Cw_bn bn vss {cwire}
Cw_b b vss {cwire}
Cw_mf mf vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_fn1 fn1 vss {cwire}
Cw_fn2 fn2 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_q3 q3 vss {cwire}
.ends div678
