* Mulvane charge pump: current steering, Icp = 4 x ib each way, with a dummy node held at
* vctrl by a unity-gain buffer, a degenerated down sink that sets Icp, a replica loop that
* sets the up source's coarse half at the present vctrl, and a servo on the dummy node that
* trims the up source's other half to the down current between pulses.
* Ports: vdd vss up upb dn dnb en ib vctrl
*
* ib (10 uA at tt, from the bias block's PMOS mirror) flows through Rb into the diode Nb_d.
* The amplifiers' tails mirror the diode (gate ibq): the buffer's (1x), the replica
* amplifier's (1/2x) and the servo's (1/4x). The two current sinks take their gate at ib,
* ib x Rb (~0.155 V) above the diode, and carry source resistors: the down sink Ndn_cs (40 uA
* through Rdn) and the replica sink Nrn_cs (20 uA through Rrn = 2 Rdn).
*
* Why degenerated (design review R24): under threshold mismatch the loop's Icp follows the
* offsets of the devices that set it, (dVt(diode) - dVt(sink)) / Veff with Veff = I/gm + I R
* of the sink. Undegenerated (gm/I ~14 /V near weak inversion) that was 33.4 / 22.5 / 54.8 /
* 47.4 uA at the match bench's seeds 1 to 4 against 40.6 uA. The sink's drain sits at
* vctrl less the down switch's drop (0.27 V at 0.30 V), so Veff is held to ~0.2 V: ~0.15 V of
* I R plus ~0.1 V of Vds left for the sink. The up source cannot be degenerated (the window's
* top leaves it ~0.13 V at slow), so the reference is the down side and the servo trims the
* up side to it: the PMOS pair's offsets only move the trim. ib x Rb puts the pump's ib pin
* at ~0.5 V, where the bias block's output loses 7 % (tt) to 11 % (slow) of its current to
* its lower drain voltage; Rdn is Rb / 4.6 instead of / 4 to restore Icp at tt.
*
* Steering. The up source (Nup_cs and its trim Nut, drain su) feeds vctrl through Nup_sv
* while up = 1 and the dummy node dm through Nup_sd while up = 0; the down sink (Ndn_cs,
* drain sd) likewise through Ndn_sv / Ndn_sd. Neither current ever stops, and su, sd move
* only by dm's distance from vctrl, so little charge is shared with vctrl at switching. The
* switch gates come from two NANDs (up side) and two NORs (down side) with en: both switches
* of a pair see the same gate delay, and en = 0 opens both vctrl switches, while Nup_se /
* Ndn_se then carry the currents to dm. Off vctrl switches have gate-source -0.3 V or less
* (their sources sit at ~vctrl): deep off.
*
* Buffer (five transistors, NMOS pair, 10 uA tail): in+ = vctrl (Nb1, diode side), output dm
* tied to in- (Nb2). An NMOS pair because the window (0.30-0.50 V) sits low in a 0.665-0.735 V
* supply: the tail keeps ~50 mV at 0.30 V in weak inversion. It holds dm through one-sided
* pulses; between pulses the servo below sets the currents so that it carries almost nothing.
*
* Replica loop (five-transistor amplifier, 5 uA tail): a copy of the up source's coarse half
* and its switch (Nrp_cs, Nrp_sw) into a half-size copy of the down sink and its switch
* (Nrn_sw, Nrn_cs) meets at rx. The amplifier drives the PMOS gate pg so that rx = vctrl: then
* the coarse half equals the replica's NMOS current at this vctrl, with the same drain
* voltages as the main pair, so the up current follows the window. Cc (pg to vdd) sets its
* dominant pole; the rx pole is at ~GHz. Cc to vdd keeps Vsg of the sources still when vdd
* moves.
*
* Servo. The dummy branch carries the real up and down currents, so dm integrates their
* difference between pulses: a five-transistor amplifier (2.5 uA tail) compares dm with vctrl
* and drives Ct, whose voltage tg is the gate of Nut, the up source's trimmed half (20 uA at
* tt, 0 to ~80 uA over tg), until the difference is zero (DC scratch runs at tt, 0.40 V: what
* is left comes from the buffer's own offset against the servo's, a few per cent). The
* replica loop still shapes the coarse half over the window, so the trim only has to cover
* the mismatch. The servo's output reaches tg through two series transmission gates closed
* only while up and dn are both off (Ns_u / Nsp_u on gpv, Ns_d / Nsp_d on gnv): in a held or
* one-sided pulse tg holds on Ct, so a long pulse (acquisition, the held ramps) does not wind
* the trim. (A first cut gated the servo's tail instead: in a held dn pulse dm rose to vdd,
* Nt1 charged the tail node, and Nt2 passed that into tg, +58 mV in 300 ns, pump bench at tt;
* with the output switches tg moved under 0.1 mV in the same scratch deck.) Loop, by
* estimate: dm's pole gm(buffer)/Cdm ~45 MHz, the servo's integrator gm(servo) x gm(Nut) /
* (Ct x gm(buffer)) ~10 MHz crossover: one integrator below one pole.
*
* Standby (en = 0 and the bias off, ib ~0 V): a detector on ib opens the en paths and clamps
* su to vss and sd to vdd, so the vctrl switches stay reverse-biased with no current anywhere;
* the leakage into vctrl is then set by those switches and the amplifiers' gates. The up
* sources reach su through Nus, which opens in standby, so the replica loop's pg (on Cc) and
* the servo's tg (on Ct, behind the NMOS switch Nsb, gate -0.35 V when off) hold their values
* through a standby: at the wake both halves of the up current are there at once, instead of
* slewing back from vdd (pg about 70 ns, tg about 150 ns at tt: design review R23). Every other
* node that only off devices would touch is parked at a rail by a 1-fin device that is on
* only then (bo / bon from the detector, or en for the gate stacks), so the standby operating
* point is well posed at -40 C: the amplifiers' loads, tails and the servo's output (aa, at,
* ba, bt, ta, to and the switch node ts2) and the replica branch (rx, rp) at vdd with their
* inputs off, the dummy cluster (dm, ue) at vss, and the gates' series nodes at vdd; sx (the
* up sources' drains) sits at vdd through the on sources. Each park is chosen so that no on
* device joins it to the other rail: no static current in either state, only the off
* devices' leakage.
.subckt cp vdd vss up upb dn dnb en ib vctrl
*
* ---- NMOS bias and current sinks (all L = 84 nm, 4x min: output resistance, matching) ---
Nb_d   ibq ibq vss vss nmos_lvt nfin=4 l=84n      $ input diode, 2.5 uA a fin at 10 uA (Vgs ~0.37 V at tt); its gate ibq biases the amplifiers' tails
Ndn_cs sd ib sn vss nmos_lvt nfin=16 l=84n        $ the down current, 4x the diode: 40 uA, the pump's reference (the servo trims the up side to it)
Nrn_cs rn ib srn vss nmos_lvt nfin=8 l=84n        $ replica sink: half of the down current, 20 uA, degenerated as Ndn_cs
Nb_t   bt ibq vss vss nmos_lvt nfin=4 l=84n        $ buffer tail: 1x, 10 uA
Nr_t   at ibq vss vss nmos_lvt nfin=2 l=84n        $ replica amplifier tail: 1/2x, 5 uA
Rb   ib ibq {15k*rfac}                             $ ib x Rb above the diode: the gate of the degenerated sinks (ib ~ 1/rfac, so ib x Rb holds over corners)
Rdn  sn vss {3.26k*rfac}                           $ the down sink's degeneration, Rb / 4.6: 47 mV of ~155 at 40 uA is lost to the bias output's lower drain voltage (ib pin ~0.5 V), restored here
Rrn  srn vss {6.52k*rfac}                          $ the replica sink's, twice Rdn: 20 uA
*
* ---- PMOS up source and its replica (L = 84 nm, same density as the sinks) -------------
Nup_cs sx pg vdd vdd pmos_lvt nfin=16 l=84n       $ up current's coarse half, 20 uA; gate set by the replica loop; ~1.2 uA a fin, low Vdsat for 0.50 V at slow
Nrp_cs rp pg vdd vdd pmos_lvt nfin=16 l=84n       $ replica source: as Nup_cs
Cc pg vdd {1p*cfac}                               $ dominant pole of the replica loop (~25 MHz unity gain)
*
* ---- replica switches (always on, half of the steering switches) -----------------------
Nrp_sw rx vss rp vdd pmos_lvt nfin=6 l=21n        $ copy of an on up switch: same drop at half current
Nrn_sw rx vdd rn vss nmos_lvt nfin=3 l=21n        $ copy of an on down switch
*
* ---- steering switches (up 12 fins, down 6 fins: sources keep their headroom at slow) ----
Nup_sv vctrl gpv su vdd pmos_lvt nfin=12 l=21n    $ up current into vctrl while up = 1; 12 fins: ~30 mV drop at 0.50 V, slow
Nup_sd dm gpd su vdd pmos_lvt nfin=12 l=21n       $ up current into the dummy while up = 0
Nup_se dm en ue vdd pmos_lvt nfin=8 l=21n         $ en = 0: up current into the dummy whatever up is; 8 fins: small drop in series with Nup_sf
Nup_sf ue bo su vdd pmos_lvt nfin=8 l=21n         $ in series: opens when the bias is off (standby), so su can be clamped
Ndn_sv vctrl gnv sd vss nmos_lvt nfin=12 l=21n    $ down current from vctrl while dn = 1; 12 fins (was 6): ~40 mV at 40 uA, headroom for the degenerated sink at 0.30 V
Ndn_sd dm gnx sd vss nmos_lvt nfin=12 l=21n       $ down current from the dummy while dn = 0
Ndn_se dm enb de vss nmos_lvt nfin=8 l=21n        $ en = 0: down current from the dummy; 8 fins, as Nup_se
Ndn_sf de bon sd vss nmos_lvt nfin=8 l=21n        $ in series: opens when the bias is off
*
* ---- standby clamps: with the bias off (ib ~0 V) no current flows, and su is held at vss,
*      sd at vdd, so both vctrl switches are reverse-biased (Vgs <= -0.27 V at slow) however
*      long the standby lasts
Nbo_n bo ib vss vss nmos_lvt nfin=2 l=21n         $ bias detector: ib ~0.36 V on pulls bo low
Nbo_p bo ib vdd vdd pmos_lvt nfin=1 l=168n        $ weak pull-up (8x L): bo high when ib ~0 V; < 1 uA when on
Nbi_n bon bo vss vss nmos_lvt nfin=1 l=21n        $ bon = NOT bo: high while the bias runs
Nbi_p bon bo vdd vdd pmos_lvt nfin=1 l=21n        $ same
Ncl_u su bo vss vss nmos_lvt nfin=1 l=21n         $ clamp su to vss in standby (only leakage to carry)
Ncl_d sd bon vdd vdd pmos_lvt nfin=1 l=21n        $ clamp sd to vdd in standby
*
* ---- switch gate logic: gpv = NAND(up,en), gpd = NAND(upb,en), gnv = NOR(dnb,enb),
*      gnx = NOR(dn,enb); each drives one switch gate
Ne_n enb en vss vss nmos_lvt nfin=1 l=21n         $ enable inverter, minimum
Ne_p enb en vdd vdd pmos_lvt nfin=1 l=21n         $ enable inverter
Ngv_p1 gpv up vdd vdd pmos_lvt nfin=2 l=21n       $ NAND pull-up
Ngv_p2 gpv en vdd vdd pmos_lvt nfin=2 l=21n       $ NAND pull-up
Ngv_n1 gpv up gv_m vss nmos_lvt nfin=3 l=21n      $ NAND series pull-down, 3 fins: fast turn-on of the up switch
Ngv_n2 gv_m en vss vss nmos_lvt nfin=3 l=21n      $ NAND series pull-down
Ngd_p1 gpd upb vdd vdd pmos_lvt nfin=2 l=21n      $ as gpv, from upb
Ngd_p2 gpd en vdd vdd pmos_lvt nfin=2 l=21n       $ as gpv
Ngd_n1 gpd upb gd_m vss nmos_lvt nfin=3 l=21n     $ as gpv
Ngd_n2 gd_m en vss vss nmos_lvt nfin=3 l=21n      $ as gpv
Nnv_p1 nv_m dnb vdd vdd pmos_lvt nfin=4 l=21n     $ NOR series pull-up, 4 fins: rise as fast as the NAND's fall
Nnv_p2 gnv enb nv_m vdd pmos_lvt nfin=4 l=21n     $ NOR series pull-up
Nnv_n1 gnv dnb vss vss nmos_lvt nfin=2 l=21n      $ NOR pull-down
Nnv_n2 gnv enb vss vss nmos_lvt nfin=2 l=21n      $ NOR pull-down
Nnd_p1 nd_m dn vdd vdd pmos_lvt nfin=4 l=21n      $ as gnv, from dn
Nnd_p2 gnx enb nd_m vdd pmos_lvt nfin=4 l=21n     $ as gnv
Nnd_n1 gnx dn vss vss nmos_lvt nfin=2 l=21n       $ as gnv
Nnd_n2 gnx enb vss vss nmos_lvt nfin=2 l=21n      $ as gnv
*
* ---- unity-gain buffer: dm follows vctrl -------------------------------------------------
Nb1 ba vctrl bt vss nmos_lvt nfin=8 l=42n         $ in+: 8 fins, 2x L: weak inversion (low Vgs, headroom), offset
Nb2 dm dm bt vss nmos_lvt nfin=8 l=42n            $ in-, tied to the output
Nb3 ba ba vdd vdd pmos_lvt nfin=4 l=84n           $ mirror load diode, 4x L: matching
Nb4 dm ba vdd vdd pmos_lvt nfin=4 l=84n           $ mirror load output
Cdm dm vss {0.5p*cfac}                            $ holds dm through the 40 uA steps of a pulse (~4 mV per 50 ps); the servo's integrating node
*
* ---- replica amplifier: rx forced to vctrl through pg ------------------------------------
Na1 aa rx at vss nmos_lvt nfin=8 l=42n            $ in+ = rx (diode side): rx up -> pg up -> less PMOS current; 8 fins: low Vgs, so pg can go low
Na2 pg vctrl at vss nmos_lvt nfin=8 l=42n         $ in- = vctrl
Na3 aa aa vdd vdd pmos_lvt nfin=2 l=84n           $ mirror load diode
Na4 pg aa vdd vdd pmos_lvt nfin=2 l=84n           $ mirror load output: drives pg
*
* ---- wire loads of the local nets -------------------------------------------------------
Cw_su su vss {cwire}
Cw_sd sd vss {cwire}
Cw_dm dm vss {cwire}
Cw_pg pg vss {cwire}
Cw_rp rp vss {cwire}
Cw_rn rn vss {cwire}
Cw_rx rx vss {cwire}
Cw_bt bt vss {cwire}
Cw_at at vss {cwire}
Cw_ba ba vss {cwire}
Cw_aa aa vss {cwire}
Cw_enb enb vss {cwire}
Cw_ue ue vss {cwire}
Cw_de de vss {cwire}
Cw_bo bo vss {cwire}
Cw_bon bon vss {cwire}
Cw_gpv gpv vss {cwire}
Cw_gpd gpd vss {cwire}
Cw_gnv gnv vss {cwire}
Cw_gnd gnx vss {cwire}
Cw_gv_m gv_m vss {cwire}
Cw_gd_m gd_m vss {cwire}
Cw_nv_m nv_m vss {cwire}
Cw_nd_m nd_m vss {cwire}
*
* ---- servo: dm's integral of (up - down) between pulses trims the up source to the down sink ----
* (placed after the devices above so that the match bench's fixed seeds draw the same
* offsets for the devices that were there before; Nut takes the place of the down-side trim
* that was here)
Nut sx tg vdd vdd pmos_lvt nfin=16 l=84n          $ trimmed half of the up source: 20 uA at tg ~vdd - 0.33 V, as Nup_cs; tg lower -> more up current
Ct tg vdd {1p*cfac}                               $ the servo's integrator, to vdd as Nut's source: ~10 MHz crossover with Nut's gm and the buffer's
Nt_t tq ibq vss vss nmos_lvt nfin=1 l=84n          $ servo tail: 1/4x, 2.5 uA (gm ~35 uS: a small Ct, 2.5 mV/ns of slew); always on
Nt1 ta dm tq vss nmos_lvt nfin=8 l=42n            $ in+ = dm (diode side): dm up -> tg up -> less up current (Nut); 8 fins at 1.25 uA: low Vgs, the tail keeps headroom at 0.30 V
Nt2 to vctrl tq vss nmos_lvt nfin=8 l=42n         $ in- = vctrl; output to
Nt3 ta ta vdd vdd pmos_lvt nfin=1 l=84n           $ mirror load diode
Nt4 to ta vdd vdd pmos_lvt nfin=1 l=84n           $ mirror load output
Nd_n dno gnv vss vss nmos_lvt nfin=1 l=21n        $ dno = NOT gnv, for the servo's output switch
Nd_p dno gnv vdd vdd pmos_lvt nfin=1 l=21n        $ same
Ns_u to gpv ts vss nmos_lvt nfin=2 l=21n          $ output switch, NMOS half: closed while up is off (gpv = NAND(up, en) high)
Ns_d ts dno ts2 vss nmos_lvt nfin=2 l=21n         $ in series, NMOS half: closed while dn is off (dno = NOT gnv); open, tg holds on Ct
*
* ---- standby parks: 1 fin each, on only in standby (bon = 0, bo = 1) or while disabled
*      (en = 0, gate stacks); each node goes to the rail at which every device on it is off
Npk_tg to bon vdd vdd pmos_lvt nfin=1 l=21n       $ servo's output to vdd in standby (tg itself holds behind Nsb; was tg's park to vdd)
Npk_pg ts2 bon vdd vdd pmos_lvt nfin=1 l=21n      $ Nsb's outer node to vdd in standby (was pg's park: pg now holds on Cc)
Npk_aa aa bon vdd vdd pmos_lvt nfin=1 l=21n       $ replica amplifier's mirror to vdd
Npk_at at bon vdd vdd pmos_lvt nfin=1 l=21n       $ replica amplifier's tail node to vdd: its pair off (Na1's three terminals at vdd, Na2's gate at vctrl)
Npk_ba ba bon vdd vdd pmos_lvt nfin=1 l=21n       $ buffer's mirror to vdd
Npk_bt bt bon vdd vdd pmos_lvt nfin=1 l=21n       $ buffer's tail node to vdd: its pair off whatever vctrl is
Npk_ta ta bon vdd vdd pmos_lvt nfin=1 l=21n       $ servo's mirror to vdd: Nt4 off, so tg's park sees no pull-up
Npk_rx rx bon vdd vdd pmos_lvt nfin=1 l=21n       $ replica branch to vdd (Na1 then off, its drain and source parked high too; rn follows through Nrn_sw); to vss it stopped the pump bench's standby entry at fast
Npk_rp rp bon vdd vdd pmos_lvt nfin=1 l=21n       $ replica source's drain to vdd (Nrp_cs, on with pg held, pulls it there too: no current)
Npk_dm dm bo vss vss nmos_lvt nfin=1 l=21n        $ dummy node to vss (de follows through Ndn_se)
Npk_ue ue bo vss vss nmos_lvt nfin=1 l=21n        $ up enable path's middle node to vss
Npk_nv nv_m en vdd vdd pmos_lvt nfin=1 l=21n      $ NOR series node to vdd while disabled
Npk_nd nd_m en vdd vdd pmos_lvt nfin=1 l=21n      $ same
Npk_gv gv_m en vdd vdd pmos_lvt nfin=1 l=21n      $ NAND series node to vdd while disabled (gpv is at vdd then)
Npk_gd gd_m en vdd vdd pmos_lvt nfin=1 l=21n      $ same
*
Cw_tg tg vss {cwire}
Cw_to to vss {cwire}
Cw_tq tq vss {cwire}
Cw_ts ts vss {cwire}
Cw_ta ta vss {cwire}
Cw_dno dno vss {cwire}
*
* ---- the servo's output switches made transmission gates: tg now sits high (vdd less the trim's
*      Vsg, up to ~0.5 V at fast), where the NMOS switches alone lose their drive
Ni_n gpn gpv vss vss nmos_lvt nfin=1 l=21n         $ gpn = NOT gpv, for the PMOS half of the up-side switch
Ni_p gpn gpv vdd vdd pmos_lvt nfin=1 l=21n         $ same
Nsp_u to gpn ts vdd pmos_lvt nfin=2 l=21n          $ PMOS half of Ns_u: on while up is off
Nsp_d ts gnv ts2 vdd pmos_lvt nfin=2 l=21n         $ PMOS half of Ns_d: on while dn is off (gnv low)
Cw_gpn gpn vss {cwire}
Nus su bo sx vdd pmos_lvt nfin=32 l=21n          $ the up sources to su, open in standby so that pg and tg can hold; 32 fins at Vsg ~0.65 V: a few mV at 40 uA
Nsb ts2 bon tg vss nmos_lvt nfin=2 l=21n          $ the servo's output to tg, open in standby: NMOS, so that off it sees -tg of gate drive (a PMOS would leak at Vgs = 0)
Cw_sx sx vss {cwire}
Cw_ts2 ts2 vss {cwire}
.ends cp
