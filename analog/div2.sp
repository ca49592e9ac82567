* Mulvane div2: TSPC divide-by-2 with asynchronous reset and a release retimed on clk's falling edge.
* Ports: vdd vss clk rstb q qb
*   clk  : divider buffer's outp, full swing 0..vdd, 3-4 GHz in lock, up to the ring's top.
*   rstb : div_run; 0 holds the divider at once (asynchronous), 1 counts from the rising clk
*          edge after the next falling one (retimed release, below).
*   q    : clk/2, clocks div678 on its rising edge; qb its complement (lightly loaded).
*
* One true-single-phase-clock flip-flop (Yuan-Svensson, 9 devices) with its inverting output s
* fed back as its own D: stage 1 (x = !D while clk is low), stage 2 (y precharged while clk is
* low, pulled low at the rising edge when x = 1), stage 3 (s = !y while clk is high, held while
* clk is low). s = !D, so s toggles on every rising clk edge; q = !s.
*
* Release retimed in the 4 GHz domain (a reset synchroniser): rstb = div_run comes from the
* reference's domain, at any phase of clk. Its fall resets at once (asynchronous assertion); its
* rise is taken by a flip-flop clocked on clk's FALLING edge (D = 1, cleared while rstb = 0),
* whose output run releases the counting flip-flop. So the counting flip-flop is released a
* fixed few gates after a falling clk edge, half a clk period before the rising edge it counts
* first, whatever the phase of rstb: its first count cannot race. The race moves to the
* synchroniser's master, which samples rstb's release on the falling edge: a release near that
* edge is taken there or one period later (a whole clk period, never a part of one), and the
* master resolves for the half period while clk is low before its slave's output reaches the
* counter. The synchroniser is a static master-slave (clocked-CMOS inverters as keepers, NOR
* gates for the clear), so it holds with the clock stopped.
*
* Counting flip-flop reset (run = 0): x = 0, y = 1, s = 0, so q = 1: the state the divider
* holds between the rising clk edge that lowered s and the next falling clk edge. run rises a
* few gates after falling clk edge F (the first falling edge at which the synchroniser's
* master holds rstb's release); nothing moves until the next rising clk edge (edge 1), which
* raises s (q falls); edge 2 lowers s (q rises). So q's first rising edge comes on the second
* rising clk edge after F, and its k-th rising edge on clk edge 2k: the counter after it sees
* its M-th edge at clk edge 2M = N.
*   - x is held low by Nrx and its pull-up path is opened by Prx (no fight with stage 1);
*   - y is held high by Pry; the stage-2 pull-down cannot conduct because x = 0;
*   - s is held low by Nrs; P4 is off because y = 1.
* All three are static, so the reset holds with the clock stopped (standby, ring off).
* div678 takes rstb itself: div2 holds its clock (q) high until after run rises, so its
* release is never near its clock's rising edge.
*
* Sizes: fins of 2 on the clocked path set the speed (the toggle limit sits well above the
* ring's top band); 1 fin elsewhere keeps the load on the buffer and the power low. The
* synchroniser takes its clock through its own two 1-fin inverters (2 fins of load on clk) and
* is all 1 fin but the release path (sb -> run -> rstc), which sets how soon after the falling
* edge the counter is free. L = 21 nm, the kit's default: a divider's noise is divided down, so
* speed comes before a longer L (with the stock cells' 20 nm a small deck of these cells stopped
* where 21 nm ran: notes/div-timestep).
.subckt div2 vdd vss clk rstb q qb
* clear from the pin, active high: asserts the synchroniser's clear at once
Nrsti_p rst rstb vdd vdd pmos_lvt nfin=1 l=21n    $ pin inverter: drives the two NOR clears only
Nrsti_n rst rstb vss vss nmos_lvt nfin=1 l=21n    $ pin inverter
* synchroniser clock: its own inverters, so clk sees 2 fins; ckb leads ck by one gate
Nckb_p ckb clk vdd vdd pmos_lvt nfin=1 l=21n      $ 1 fin: loads clk lightly; drives 4 clocked gates
Nckb_n ckb clk vss vss nmos_lvt nfin=1 l=21n      $ 1 fin
Nck_p ck ckb vdd vdd pmos_lvt nfin=1 l=21n        $ 1 fin: drives 4 clocked gates
Nck_n ck ckb vss vss nmos_lvt nfin=1 l=21n        $ 1 fin
* synchroniser master, transparent while clk is high: D = 1, so mb is pulled low while ck is high
Nma mb ck vss vss nmos_lvt nfin=1 l=21n           $ D = 1 written in: the data NMOS is always on
Nmk1_p mk1 m vdd vdd pmos_lvt nfin=1 l=21n        $ keeper mb = !m while clk low (clocked-CMOS inverter)
Nmk2_p mb ck mk1 vdd pmos_lvt nfin=1 l=21n        $ keeper clock PMOS: off while ck high, so Nma has no fight
Nmk2_n mb ckb mk2 vss nmos_lvt nfin=1 l=21n       $ keeper clock NMOS
Nmk1_n mk2 m vss vss nmos_lvt nfin=1 l=21n        $ keeper data NMOS
Nmn1_p mn mb vdd vdd pmos_lvt nfin=1 l=21n        $ m = NOR(mb, rst): a loop with the keeper while clk low
Nmn2_p m rst mn vdd pmos_lvt nfin=1 l=21n         $ NOR clear PMOS
Nmn1_n m mb vss vss nmos_lvt nfin=1 l=21n         $ NOR
Nmn2_n m rst vss vss nmos_lvt nfin=1 l=21n        $ NOR clear: m = 0 while rstb = 0
* synchroniser slave, transparent while clk is low: sb = !m, run = NOR(sb, rst)
Nsi1_p si1 m vdd vdd pmos_lvt nfin=1 l=21n        $ input clocked-CMOS inverter (sb rises only on a clear)
Nsi2_p sb ck si1 vdd pmos_lvt nfin=1 l=21n        $ input clock PMOS
Nsi2_n sb ckb si2 vss nmos_lvt nfin=2 l=21n       $ input clock NMOS, 2 fins: sb's fall starts the release
Nsi1_n si2 m vss vss nmos_lvt nfin=2 l=21n        $ input data NMOS, 2 fins: outpulls the keeper's PMOS
Nsk1_p sk1 run vdd vdd pmos_lvt nfin=1 l=21n      $ keeper sb = !run while clk high, minimum
Nsk2_p sb ckb sk1 vdd pmos_lvt nfin=1 l=21n       $ keeper clock PMOS (off once ckb rises)
Nsk2_n sb ck sk2 vss nmos_lvt nfin=1 l=21n        $ keeper clock NMOS
Nsk1_n sk2 run vss vss nmos_lvt nfin=1 l=21n      $ keeper data NMOS
Nrn1_p rn rst vdd vdd pmos_lvt nfin=2 l=21n       $ run = NOR(sb, rst): 2-fin PMOS stack, run's rise is the release
Nrn2_p run sb rn vdd pmos_lvt nfin=2 l=21n        $ NOR, release path
Nrn1_n run sb vss vss nmos_lvt nfin=1 l=21n       $ NOR
Nrn2_n run rst vss vss nmos_lvt nfin=1 l=21n      $ NOR clear: run = 0 at once while rstb = 0
* counting flip-flop's reset, active high
Nrstc_p rstc run vdd vdd pmos_lvt nfin=2 l=21n    $ drives Prx (3 fins), Nrx, Nrs: 2 fins for a fast release
Nrstc_n rstc run vss vss nmos_lvt nfin=2 l=21n    $ and a fast assertion
* stage 1: x = !s while clk low (three PMOS in series: Prx, P1, P2)
Nprx a1 rstc vdd vdd pmos_lvt nfin=3 l=21n         $ reset: opens x's pull-up; 3 fins so the 3-stack still lifts x in a half period
Np1 a2 s a1 vdd pmos_lvt nfin=3 l=21n             $ D = s; 3 fins for the 3-high PMOS stack
Np2 x clk a2 vdd pmos_lvt nfin=3 l=21n            $ clocked; nearest x so a2 shields x from D
Nn1 x s vss vss nmos_lvt nfin=1 l=21n             $ pulls x low when s = 1; x only has to fall within clk low
Nrx x rstc vss vss nmos_lvt nfin=1 l=21n           $ reset: holds x low
* stage 2: y precharged while clk low, discharged at the rising edge if x = 1
Np3 y clk vdd vdd pmos_lvt nfin=2 l=21n           $ precharge; 2 fins refill y and s's P4 gate in the low half
Npry y rstb vdd vdd pmos_lvt nfin=1 l=21n         $ reset: holds y high (no fight: x = 0 blocks the stack)
Nn2 y x b2 vss nmos_lvt nfin=2 l=21n              $ evaluate: speed path, 2 fins
Nn3 b2 clk vss vss nmos_lvt nfin=2 l=21n          $ clocked foot of the evaluate stack, 2 fins
* stage 3: s = !y while clk high, held while clk low
Np4 s y vdd vdd pmos_lvt nfin=2 l=21n             $ raises s when y falls: speed path (q falls)
Nn5 s y b3 vss nmos_lvt nfin=2 l=21n              $ lowers s with y = 1 and clk high (q rises)
Nn4 b3 clk vss vss nmos_lvt nfin=2 l=21n          $ clocked foot, 2 fins to match Np4
Nrs s rstc vss vss nmos_lvt nfin=1 l=21n           $ reset: holds s low (P4 is off: y = 1)
* outputs: q drives div678's 16 clocked gates, qb only its wire
Nqp q s vdd vdd pmos_lvt nfin=3 l=21n             $ q driver: 16 clocked gates of div678 with edges under 15 ps
Nqn q s vss vss nmos_lvt nfin=2 l=21n             $ q driver, NMOS at 2/3 of the PMOS fins
Nqbp qb q vdd vdd pmos_lvt nfin=1 l=21n           $ complement for symmetry of the port; wire load only
Nqbn qb q vss vss nmos_lvt nfin=1 l=21n           $ complement
* wire loads of the local nets
Cw_rst rst vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ck ck vss {cwire}
Cw_mb mb vss {cwire}
Cw_m m vss {cwire}
Cw_sb sb vss {cwire}
Cw_run run vss {cwire}
Cw_rstc rstc vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_s s vss {cwire}
Cw_b3 b3 vss {cwire}
.ends div2
