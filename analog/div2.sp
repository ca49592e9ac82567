* Mulvane div2: TSPC divide-by-2 with asynchronous reset.
* Ports: vdd vss clk rstb q qb
*   clk  : divider buffer's outp, full swing 0..vdd, 3-4 GHz in lock, up to the ring's top.
*   rstb : div_run; 0 holds the divider (asynchronous), 1 counts.
*   q    : clk/2, clocks div678 on its rising edge; qb its complement (lightly loaded).
*
* One true-single-phase-clock flip-flop (Yuan-Svensson, 9 devices) with its inverting output s
* fed back as its own D: stage 1 (x = !D while clk is low), stage 2 (y precharged while clk is
* low, pulled low at the rising edge when x = 1), stage 3 (s = !y while clk is high, held while
* clk is low). s = !D, so s toggles on every rising clk edge; q = !s.
*
* Reset state (rstb = 0): x = 0, y = 1, s = 0, so q = 1: the state the divider holds between the
* rising clk edge that lowered s and the next falling clk edge. On release, whatever the clk level,
* nothing moves until the next rising clk edge (edge 1), which raises s (q falls); edge 2 lowers
* s (q rises). So q's first rising edge comes on the second rising clk edge after release, and
* its k-th rising edge on clk edge 2k: the counter after it sees its M-th edge at clk edge 2M = N.
*   - x is held low by Nrx and its pull-up path is opened by Prx (no fight with stage 1);
*   - y is held high by Pry; the stage-2 pull-down cannot conduct because x = 0;
*   - s is held low by Nrs; P4 is off because y = 1.
* All three are static, so the reset holds with the clock stopped (standby, ring off).
*
* Sizes: fins of 2 on the clocked path set the speed (the toggle limit sits well above the
* ring's top band); 1 fin elsewhere keeps the load on the buffer and the power low. L = 21 nm,
* the kit's default: a divider's noise is divided down, so speed comes before a longer L (with
* the stock cells' 20 nm a small deck of these cells stopped where 21 nm ran: notes/div-timestep).
.subckt div2 vdd vss clk rstb q qb
* internal reset, active high
Nrsti_p rst rstb vdd vdd pmos_lvt nfin=1 l=21n    $ reset inverter: drives 3 small gates only
Nrsti_n rst rstb vss vss nmos_lvt nfin=1 l=21n    $ reset inverter
* stage 1: x = !s while clk low (three PMOS in series: Prx, P1, P2)
Nprx a1 rst vdd vdd pmos_lvt nfin=3 l=21n         $ reset: opens x's pull-up; 3 fins so the 3-stack still lifts x in a half period
Np1 a2 s a1 vdd pmos_lvt nfin=3 l=21n             $ D = s; 3 fins for the 3-high PMOS stack
Np2 x clk a2 vdd pmos_lvt nfin=3 l=21n            $ clocked; nearest x so a2 shields x from D
Nn1 x s vss vss nmos_lvt nfin=1 l=21n             $ pulls x low when s = 1; x only has to fall within clk low
Nrx x rst vss vss nmos_lvt nfin=1 l=21n           $ reset: holds x low
* stage 2: y precharged while clk low, discharged at the rising edge if x = 1
Np3 y clk vdd vdd pmos_lvt nfin=2 l=21n           $ precharge; 2 fins refill y and s's P4 gate in the low half
Npry y rstb vdd vdd pmos_lvt nfin=1 l=21n         $ reset: holds y high (no fight: x = 0 blocks the stack)
Nn2 y x b2 vss nmos_lvt nfin=2 l=21n              $ evaluate: speed path, 2 fins
Nn3 b2 clk vss vss nmos_lvt nfin=2 l=21n          $ clocked foot of the evaluate stack, 2 fins
* stage 3: s = !y while clk high, held while clk low
Np4 s y vdd vdd pmos_lvt nfin=2 l=21n             $ raises s when y falls: speed path (q falls)
Nn5 s y b3 vss nmos_lvt nfin=2 l=21n              $ lowers s with y = 1 and clk high (q rises)
Nn4 b3 clk vss vss nmos_lvt nfin=2 l=21n          $ clocked foot, 2 fins to match Np4
Nrs s rst vss vss nmos_lvt nfin=1 l=21n           $ reset: holds s low (P4 is off: y = 1)
* outputs: q drives div678's 16 clocked gates, qb only its wire
Nqp q s vdd vdd pmos_lvt nfin=3 l=21n             $ q driver: 16 clocked gates of div678 with edges under 15 ps
Nqn q s vss vss nmos_lvt nfin=2 l=21n             $ q driver, NMOS at 2/3 of the PMOS fins
Nqbp qb q vdd vdd pmos_lvt nfin=1 l=21n           $ complement for symmetry of the port; wire load only
Nqbn qb q vss vss nmos_lvt nfin=1 l=21n           $ complement
* wire loads of the local nets
Cw_rst rst vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_s s vss {cwire}
Cw_b3 b3 vss {cwire}
.ends div2
