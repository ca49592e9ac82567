* Mulvane charge pump: current steering, Icp = 4 x ib each way, with a dummy node held at
* vctrl by a unity-gain buffer, and a replica loop that matches the up current to the down
* current at the present vctrl.
* Ports: vdd vss up upb dn dnb en ib vctrl
*
* ib (10 uA at tt, from the bias block's PMOS mirror) enters the diode Nb_d; every NMOS
* current of the pump mirrors it: the down sink (4x, 40 uA), the replica sink (2x), the
* buffer's tail (1x) and the replica amplifier's tail (1/2x). Both amplifiers are biased from
* this same ib; the pump has no separate ib input for them.
*
* Steering. The up source Nup_cs (drain su) feeds vctrl through Nup_sv while up = 1 and the
* dummy node dm through Nup_sd while up = 0; the down sink Ndn_cs (drain sd) likewise through
* Ndn_sv / Ndn_sd. Neither current ever stops, and su, sd never move by more than the buffer's
* offset, so no charge is shared with vctrl at switching. The switch gates come from two NANDs
* (up side) and two NORs (down side) with en: both switches of a pair see the same gate
* delay, and en = 0 opens both vctrl switches, while Nup_se / Ndn_se then carry the currents to
* dm. Off vctrl switches have gate-source -0.3 V or less (their sources sit at ~vctrl):
* deep off. In standby the bias block is off (ib ~0 V): a detector on ib then opens the en
* paths and clamps su to vss and sd to vdd, so the vctrl switches stay reverse-biased with no
* current anywhere; the leakage into vctrl is then set by those switches and the amplifiers'
* gates.
*
* Buffer (five transistors, NMOS pair, 10 uA tail): in+ = vctrl (Nb1, diode side), output dm
* tied to in- (Nb2). An NMOS pair because the window (0.30-0.50 V) sits low in a 0.665-0.735 V
* supply: the tail keeps ~50 mV at 0.30 V in weak inversion.
*
* Replica loop (five-transistor amplifier, 5 uA tail): a half-size copy of the up source and
* its switch (Nrp_cs, Nrp_sw) into a half-size copy of the down sink and its switch (Nrn_sw,
* Nrn_cs) meets at rx. The amplifier drives the PMOS gate pg so that rx = vctrl: then the
* PMOS current equals the NMOS current at this vctrl, with the same drain voltages as the
* main pair, so up matches down over the window. Cc (pg to vdd) sets its dominant pole; the
* rx pole is at ~GHz. Cc to vdd keeps Vsg of the sources still when vdd moves.
.subckt cp vdd vss up upb dn dnb en ib vctrl
*
* ---- NMOS bias and current sinks (all L = 84 nm, 4x min: output resistance, matching) ---
Nb_d   ib ib vss vss nmos_lvt nfin=4 l=84n        $ input diode, 2.5 uA a fin at 10 uA (Vgs ~0.37 V at tt)
Ndn_cs sd ib vss vss nmos_lvt nfin=16 l=84n       $ down current: 4x the diode, 40 uA
Nrn_cs rn ib vss vss nmos_lvt nfin=8 l=84n        $ replica sink: half of Ndn_cs, 20 uA
Nb_t   bt ib vss vss nmos_lvt nfin=4 l=84n        $ buffer tail: 1x, 10 uA
Nr_t   at ib vss vss nmos_lvt nfin=2 l=84n        $ replica amplifier tail: 1/2x, 5 uA
*
* ---- PMOS up source and its replica (L = 84 nm, same density as the sinks) -------------
Nup_cs su pg vdd vdd pmos_lvt nfin=32 l=84n       $ up current, 40 uA; gate set by the replica loop; 32 fins: ~1.2 uA a fin, low Vdsat for 0.50 V at slow
Nrp_cs rp pg vdd vdd pmos_lvt nfin=16 l=84n       $ replica source: half of Nup_cs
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
Ndn_sv vctrl gnv sd vss nmos_lvt nfin=6 l=21n     $ down current from vctrl while dn = 1
Ndn_sd dm gnx sd vss nmos_lvt nfin=6 l=21n        $ down current from the dummy while dn = 0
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
Cdm dm vss {0.5p*cfac}                            $ holds dm through the 40 uA steps of a pulse (~4 mV per 50 ps)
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
.ends cp
