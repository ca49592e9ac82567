* Mulvane phase-frequency detector: two resettable flip-flops (D = 1), AND reset with a
* short delay, complementary aligned outputs for the pump's steering switches, and two late
* flags for the lock logic.
* Ports: vdd vss ref fb rstb up upb dn dnb lup ldn
*
* Flip-flop (one per input, precharge type, D = 1). x is precharged high while the clock is
* low; the rising clock then discharges y through Nclk/Nx, and the output inverter raises the
* output. rst pulls x low (and opens the precharge path, so nothing fights it while held):
* y goes high and the output falls. After rst is released with the clock still high, x stays
* low until the clock has been low again: a held or late reset can never leave a stale edge.
* A weak keeper on y holds both of its states against leakage (dead clock, 125 C).
*
* Reset: rst = NOT(rstb AND NOT delayed(up AND dn)). NOR(yr, yf) is "both set"; three
* inverters delay it (they set the overlap of up and dn, ~40 ps at tt, which kills the dead
* zone) and the NAND with rstb makes rst. rstb = 0 holds rst high: both flip-flops cleared and
* held, and the flags cleared (asynchronous), whatever ref and fb do.
*
* Outputs: up = NOT(y) through a pass gate that matches the delay of one inverter, upb =
* NOT(NOT(y)); a weak cross-coupled pair pulls the two crossings together. Likewise dn/dnb.
*
* Flags: lup is a static master-slave flip-flop with D = up, clocked by ref delayed by tw;
* ldn likewise with D = dn, clocked by fb delayed by tw. tw ~ 150 ps comes from eight
* long-channel inverters. One decision per cycle, held until the next; cleared while rstb = 0.
.subckt pfd vdd vss ref fb rstb up upb dn dnb lup ldn
*
* ---- reference flip-flop: ur (= up, inner) ------------------------------------------
Nr_pc  xr_p ref vdd vdd pmos_lvt nfin=2 l=21n   $ precharge of xr while ref is low; 2 fins: xr up in < 10 ps
Nr_pcr xr rst xr_p vdd pmos_lvt nfin=2 l=21n    $ precharge path opened by rst, so the reset is never ratioed
Nr_rs  xr rst vss vss nmos_lvt nfin=2 l=21n     $ reset pull-down of xr: first stage of the reset path, fast
Nr_yp  yr xr vdd vdd pmos_lvt nfin=3 l=21n      $ lifts yr when xr falls (reset): 3 fins beat the keeper fast
Nr_yc  yr ref mr vss nmos_lvt nfin=3 l=21n      $ evaluate on the rising ref edge: sets the detector's ref delay
Nr_yx  mr xr vss vss nmos_lvt nfin=3 l=21n      $ in series with the clock device; same size
Nr_kp  yr ur vdd vdd pmos_lvt nfin=1 l=42n      $ weak keeper, holds yr high while ur = 0 (2x L: weak)
Nr_kn  yr ur vss vss nmos_lvt nfin=1 l=42n      $ weak keeper, holds yr low while ur = 1
Nr_on  ur yr vss vss nmos_lvt nfin=2 l=21n      $ inner output inverter: drives keeper, NOR, flag D
Nr_op  ur yr vdd vdd pmos_lvt nfin=2 l=21n      $ same
Cw_xr_p xr_p vss {cwire}
Cw_xr xr vss {cwire}
Cw_yr yr vss {cwire}
Cw_mr mr vss {cwire}
Cw_ur ur vss {cwire}
*
* ---- feedback flip-flop: uf (= dn, inner), same devices -----------------------------
Nf_pc  xf_p fb vdd vdd pmos_lvt nfin=2 l=21n    $ as the reference flip-flop
Nf_pcr xf rst xf_p vdd pmos_lvt nfin=2 l=21n    $ as the reference flip-flop
Nf_rs  xf rst vss vss nmos_lvt nfin=2 l=21n     $ as the reference flip-flop
Nf_yp  yf xf vdd vdd pmos_lvt nfin=3 l=21n      $ as the reference flip-flop
Nf_yc  yf fb mf vss nmos_lvt nfin=3 l=21n       $ as the reference flip-flop
Nf_yx  mf xf vss vss nmos_lvt nfin=3 l=21n      $ as the reference flip-flop
Nf_kp  yf uf vdd vdd pmos_lvt nfin=1 l=42n      $ weak keeper
Nf_kn  yf uf vss vss nmos_lvt nfin=1 l=42n      $ weak keeper
Nf_on  uf yf vss vss nmos_lvt nfin=2 l=21n      $ inner output inverter
Nf_op  uf yf vdd vdd pmos_lvt nfin=2 l=21n      $ same
Cw_xf_p xf_p vss {cwire}
Cw_xf xf vss {cwire}
Cw_yf yf vss {cwire}
Cw_mf mf vss {cwire}
Cw_uf uf vss {cwire}
*
* ---- AND reset with delay, and the asynchronous clear --------------------------------
* both = NOR(yr, yf): high when both flip-flops are set
Na_p1  a_m yr vdd vdd pmos_lvt nfin=2 l=21n     $ NOR pull-up, series pair: 2 fins each
Na_p2  both yf a_m vdd pmos_lvt nfin=2 l=21n    $ NOR pull-up
Na_n1  both yr vss vss nmos_lvt nfin=1 l=21n    $ NOR pull-down
Na_n2  both yf vss vss nmos_lvt nfin=1 l=21n    $ NOR pull-down
Cw_a_m a_m vss {cwire}
Cw_both both vss {cwire}
* delay: one inverter at 2x L (odd: d3 = NOT both); it sets the up/dn overlap (~40 ps at tt)
Nd3_n  d3 both vss vss nmos_lvt nfin=1 l=42n    $ delay stage: 2x L puts the overlap near 40 ps at tt
Nd3_p  d3 both vdd vdd pmos_lvt nfin=1 l=42n    $ delay stage
Cw_d3 d3 vss {cwire}
* rst = NAND(d3, rstb): drives 2 x (pull-down + series precharge) and the flags' clear inverter
Nrs_p1 rst d3 vdd vdd pmos_lvt nfin=2 l=21n     $ NAND pull-up: raises rst fast (reset edge)
Nrs_p2 rst rstb vdd vdd pmos_lvt nfin=2 l=21n   $ NAND pull-up from the clear input
Nrs_n1 rst d3 rs_m vss nmos_lvt nfin=3 l=21n    $ NAND series pull-down, 3 fins: releases reset in time
Nrs_n2 rs_m rstb vss vss nmos_lvt nfin=3 l=21n  $ NAND series pull-down
Cw_rs_m rs_m vss {cwire}
Cw_rst rst vss {cwire}
*
* ---- complementary outputs: up/upb from yr, dn/dnb from yf ---------------------------
* up = NOT(y) after a pass gate that stands for one inverter delay; upb = NOT(NOT(y))
Nou_tn yr_t vdd yr vss nmos_lvt nfin=1 l=21n    $ always-on pass gate: delay match of one inverter
Nou_tp yr_t vss yr vdd pmos_lvt nfin=1 l=21n    $ always-on pass gate, p side
Nou_n  up yr_t vss vss nmos_lvt nfin=3 l=21n    $ up driver: two switch gates in the pump plus wire
Nou_p  up yr_t vdd vdd pmos_lvt nfin=3 l=21n    $ up driver
Nob1_n yr_i yr vss vss nmos_lvt nfin=1 l=21n    $ first inverter of the upb path
Nob1_p yr_i yr vdd vdd pmos_lvt nfin=1 l=21n    $ first inverter of the upb path
Nob_n  upb yr_i vss vss nmos_lvt nfin=3 l=21n   $ upb driver, as up
Nob_p  upb yr_i vdd vdd pmos_lvt nfin=3 l=21n   $ upb driver
Nox1_n upb up vss vss nmos_lvt nfin=1 l=42n     $ weak cross-coupled pair: aligns the crossings of up and upb
Nox1_p upb up vdd vdd pmos_lvt nfin=1 l=42n     $ weak (1 fin, 2x L): can't hold against the drivers
Nox2_n up upb vss vss nmos_lvt nfin=1 l=42n     $ weak cross-coupled pair
Nox2_p up upb vdd vdd pmos_lvt nfin=1 l=42n     $ weak cross-coupled pair
Cw_yr_t yr_t vss {cwire}
Cw_yr_i yr_i vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Nod_tn yf_t vdd yf vss nmos_lvt nfin=1 l=21n    $ as up
Nod_tp yf_t vss yf vdd pmos_lvt nfin=1 l=21n    $ as up
Nod_n  dn yf_t vss vss nmos_lvt nfin=3 l=21n    $ dn driver
Nod_p  dn yf_t vdd vdd pmos_lvt nfin=3 l=21n    $ dn driver
Nodb1_n yf_i yf vss vss nmos_lvt nfin=1 l=21n   $ first inverter of the dnb path
Nodb1_p yf_i yf vdd vdd pmos_lvt nfin=1 l=21n   $ first inverter of the dnb path
Nodb_n dnb yf_i vss vss nmos_lvt nfin=3 l=21n   $ dnb driver
Nodb_p dnb yf_i vdd vdd pmos_lvt nfin=3 l=21n   $ dnb driver
Noy1_n dnb dn vss vss nmos_lvt nfin=1 l=42n     $ weak cross-coupled pair
Noy1_p dnb dn vdd vdd pmos_lvt nfin=1 l=42n     $ weak cross-coupled pair
Noy2_n dn dnb vss vss nmos_lvt nfin=1 l=42n     $ weak cross-coupled pair
Noy2_p dn dnb vdd vdd pmos_lvt nfin=1 l=42n     $ weak cross-coupled pair
Cw_yf_t yf_t vss {cwire}
Cw_yf_i yf_i vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
*
* ---- flags ------------------------------------------------------------------------------
* clear for both flag flip-flops: clr = NOT rstb
Ncl_n clr rstb vss vss nmos_lvt nfin=1 l=21n    $ clear inverter, minimum
Ncl_p clr rstb vdd vdd pmos_lvt nfin=1 l=21n    $ clear inverter
Cw_clr clr vss {cwire}
* tw delay lines: eight inverters each, 1 fin, 4x L (84 nm): ~18 ps a stage at tt
Xtr ref refd vdd vss pfd_twline
Xtf fb fbd vdd vss pfd_twline
* flag flip-flops
Xlu ur refd rstb clr lup vdd vss pfd_flag
Xld uf fbd rstb clr ldn vdd vss pfd_flag
Cw_refd refd vss {cwire}
Cw_fbd fbd vss {cwire}
Cw_lup lup vss {cwire}
Cw_ldn ldn vss {cwire}
.ends pfd
*
* tw delay line: eight inverters, non-inverting
.subckt pfd_twline a y vdd vss
Nt1n t1 a vss vss nmos_lvt nfin=1 l=105n        $ 5x L: slow, and lower flicker/matching spread of the delay
Nt1p t1 a vdd vdd pmos_lvt nfin=1 l=105n        $ same
Nt2n t2 t1 vss vss nmos_lvt nfin=1 l=105n       $ delay stage
Nt2p t2 t1 vdd vdd pmos_lvt nfin=1 l=105n       $ delay stage
Nt3n t3 t2 vss vss nmos_lvt nfin=1 l=105n       $ delay stage
Nt3p t3 t2 vdd vdd pmos_lvt nfin=1 l=105n       $ delay stage
Nt4n t4 t3 vss vss nmos_lvt nfin=1 l=105n       $ delay stage
Nt4p t4 t3 vdd vdd pmos_lvt nfin=1 l=105n       $ delay stage
Nt5n t5 t4 vss vss nmos_lvt nfin=1 l=105n       $ delay stage
Nt5p t5 t4 vdd vdd pmos_lvt nfin=1 l=105n       $ delay stage
Nt6n t6 t5 vss vss nmos_lvt nfin=1 l=105n       $ delay stage
Nt6p t6 t5 vdd vdd pmos_lvt nfin=1 l=105n       $ delay stage
Nt7n t7 t6 vss vss nmos_lvt nfin=1 l=105n       $ delay stage
Nt7p t7 t6 vdd vdd pmos_lvt nfin=1 l=105n       $ delay stage
Nt8n y t7 vss vss nmos_lvt nfin=1 l=21n         $ last stage at minimum L: sharp clock edge into the flag
Nt8p y t7 vdd vdd pmos_lvt nfin=1 l=21n         $ same
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
.ends pfd_twline
*
* flag flip-flop: static master-slave, rising-edge clocked by ck, q = D sampled.
* Clear (rstb = 0, clr = 1): the master's NAND forces mb = 1 and the slave's NOR forces q = 0,
* so q is 0 at once and stays 0 after release until a rising edge samples D = 1.
.subckt pfd_flag d ck rstb clr q vdd vss
Nc1n ckb ck vss vss nmos_lvt nfin=1 l=21n       $ local clock inverter, minimum
Nc1p ckb ck vdd vdd pmos_lvt nfin=1 l=21n       $ same
Nc2n ckp ckb vss vss nmos_lvt nfin=1 l=21n      $ local clock buffer: ckp/ckb drive 4 pass gates
Nc2p ckp ckb vdd vdd pmos_lvt nfin=1 l=21n      $ same
* master: transparent while ck = 0
Nm_tn m ckb d vss nmos_lvt nfin=1 l=21n         $ input pass gate, on while ck = 0
Nm_tp m ckp d vdd pmos_lvt nfin=1 l=21n         $ input pass gate, p side
Nm_p1 mb m vdd vdd pmos_lvt nfin=1 l=21n        $ NAND(m, rstb): mb = NOT m, forced 1 by clear
Nm_p2 mb rstb vdd vdd pmos_lvt nfin=1 l=21n     $ NAND pull-up of the clear
Nm_n1 mb m m_s vss nmos_lvt nfin=2 l=21n        $ NAND series pull-down, 2 fins
Nm_n2 m_s rstb vss vss nmos_lvt nfin=2 l=21n    $ NAND series pull-down
Nm_fn mf mb vss vss nmos_lvt nfin=1 l=42n       $ master feedback inverter, weak (2x L)
Nm_fp mf mb vdd vdd pmos_lvt nfin=1 l=42n       $ same
Nm_hn m ckp mf vss nmos_lvt nfin=1 l=21n        $ feedback pass gate, on while ck = 1 (hold)
Nm_hp m ckb mf vdd pmos_lvt nfin=1 l=21n        $ same, p side
* slave: transparent while ck = 1
Ns_tn s ckp mb vss nmos_lvt nfin=1 l=21n        $ slave pass gate, on while ck = 1
Ns_tp s ckb mb vdd pmos_lvt nfin=1 l=21n        $ slave pass gate, p side
Ns_p1 q_m s vdd vdd pmos_lvt nfin=2 l=21n       $ NOR(s, clr): q = NOT s, forced 0 by clear
Ns_p2 qi clr q_m vdd pmos_lvt nfin=2 l=21n      $ NOR series pull-up
Ns_n1 qi s vss vss nmos_lvt nfin=1 l=21n        $ NOR pull-down
Ns_n2 qi clr vss vss nmos_lvt nfin=1 l=21n      $ NOR pull-down of the clear
Ns_fn qb qi vss vss nmos_lvt nfin=1 l=21n       $ qb = NOT qi: slave feedback and output driver input
Ns_fp qb qi vdd vdd pmos_lvt nfin=1 l=21n       $ same
Ns_hn s ckb qb vss nmos_lvt nfin=1 l=21n        $ slave feedback pass gate, on while ck = 0
Ns_hp s ckp qb vdd pmos_lvt nfin=1 l=21n        $ same, p side
No_n q qb vss vss nmos_lvt nfin=2 l=21n         $ flag output driver: the logic's input and wire
No_p q qb vdd vdd pmos_lvt nfin=2 l=21n         $ same
Cw_ckb ckb vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_m_s m_s vss {cwire}
Cw_mf mf vss {cwire}
Cw_s s vss {cwire}
Cw_q_m q_m vss {cwire}
Cw_qi qi vss {cwire}
Cw_qb qb vss {cwire}
.ends pfd_flag
