* Mulvane ring: four-stage pseudo-differential ring oscillator on the regulated supply vring,
* balanced delay cell, 3-bit binary switched-capacitor band bank, enable.
* Ports: vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3
*   vring         : ring supply from the regulator, 0.30 to 0.50 V (follows vctrl)
*   vdd           : only for the band and enable inverters (controls swing 0..vdd)
*   band2..band0  : band code, 0 = slowest (all capacitors in), 7 = fastest (all out)
*   en            : 0 holds p0 low and n0 high (to vring); 1 runs the ring
*   p0..n3        : stage outputs, swing 0..vring; p0/n0 feed the output buffer, p2/n2 the
*                   divider's buffer
*
* Loop: pk = INV(p(k-1)), nk = INV(n(k-1)) for k = 1..3; the last stage is crossed:
* p0 = INV(n3), n0 = INV(p3). Differentially four inversions and the cross: it oscillates. The
* single-ended inverters form one loop of eight, where a p = n pattern could hold; the
* cross-coupled pair of each stage and the en forcing keep the ring out of it.
*
* Delay cell (each output): a main inverter on vring (N 18 fins, P 24 fins, L = 21 nm) drives
* the output through Ro = 6 kOhm; a cross-coupled inverter pair (3 + 3 fins, L = 42 nm) ties pk
* to nk.
* Balance (doc/notes/ring-balance.md): the fall is set by the NMOS, the rise by the PMOS; the
* P/N fin ratio 24/18 makes the frequency's first-order sensitivity to Vtn and to |Vtp| equal and
* opposite, so Vtn +30 mV with |Vtp| -30 mV (and the reverse) cancels to first order. What is
* left is second order (the rise and the fall add in the period, so f ~ 1/(tr + tf) is concave
* in the shift): Ro carries a fixed, threshold-free part of each stage delay, which lowers both
* first-order sensitivities (about 14 % to 6 % per 30 mV at 0.40 V, tt) and the residue with them.
* Ro also flattens f(vring) (Kvco ~30 GHz/V without it at 4 GHz).
* Length: at 2x minimum length the same Ro share costs ~40 % of the speed and the top band misses
* 4.3 GHz at slow, so the main devices are at minimum length; flicker noise is held down by their
* area (42 fins an output) and by the threshold-free Ro share of the delay, which lowers the
* devices' share of the phase noise. The cross-coupled pair, off the edge's main path, is at 2x L.
*
* Band bank: per output, three NMOS switches (gate at vdd when the capacitor is in) to ideal
* capacitors of 1, 2, 4 x 0.25 fF; a minimum NMOS grounds each capacitor's plate while it is out,
* so no plate floats (and the DC solution is defined).
.subckt ring vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3
*
* ---- control inverters on vdd: switch gates are the inverted band bits, enb the inverted en
Nb2i_n b2x band2 vss vss nmos_lvt nfin=1 l=21n   $ minimum: static, drives switch gates only
Nb2i_p b2x band2 vdd vdd pmos_lvt nfin=1 l=21n   $ minimum
Nb1i_n b1x band1 vss vss nmos_lvt nfin=1 l=21n   $ minimum
Nb1i_p b1x band1 vdd vdd pmos_lvt nfin=1 l=21n   $ minimum
Nb0i_n b0x band0 vss vss nmos_lvt nfin=1 l=21n   $ minimum
Nb0i_p b0x band0 vdd vdd pmos_lvt nfin=1 l=21n   $ minimum
Neni_n enb en vss vss nmos_lvt nfin=1 l=21n      $ minimum: drives one forcing gate
Neni_p enb en vdd vdd pmos_lvt nfin=1 l=21n      $ minimum
Cw_b2x b2x vss {cwire}
Cw_b1x b1x vss {cwire}
Cw_b0x b0x vss {cwire}
Cw_enb enb vss {cwire}
*
* ---- stage 0 (crossed inputs): p0 = INV(n3), n0 = INV(p3)
Nm_n_p0 d_p0 n3 vss vss nmos_lvt nfin=18 l=21n    $ fall: wide, so Ro (not the device) sets most of the edge
Nm_p_p0 d_p0 n3 vring vring pmos_lvt nfin=24 l=21n $ rise: 24/18 balances Vtn against |Vtp| sensitivity
Ro_p0 d_p0 p0 {6k*rfac}                           $ threshold-free part of the stage delay
Nm_n_n0 d_n0 p3 vss vss nmos_lvt nfin=18 l=21n    $ as p0
Nm_p_n0 d_n0 p3 vring vring pmos_lvt nfin=24 l=21n $ as p0
Ro_n0 d_n0 n0 {6k*rfac}                           $ as p0
Nx_n_p0 p0 n0 vss vss nmos_lvt nfin=3 l=42n       $ cross-coupled pair: ~1/5 of the main cell,
Nx_p_p0 p0 n0 vring vring pmos_lvt nfin=3 l=42n   $ holds p0 opposite n0 without slowing the edge
Nx_n_n0 n0 p0 vss vss nmos_lvt nfin=3 l=42n       $ as above
Nx_p_n0 n0 p0 vring vring pmos_lvt nfin=3 l=42n   $ as above
Cw_d_p0 d_p0 vss {cwire}
Cw_d_n0 d_n0 vss {cwire}
*
* ---- stage 1: p1 = INV(p0), n1 = INV(n0)
Nm_n_p1 d_p1 p0 vss vss nmos_lvt nfin=18 l=21n    $ as stage 0
Nm_p_p1 d_p1 p0 vring vring pmos_lvt nfin=24 l=21n $ as stage 0
Ro_p1 d_p1 p1 {6k*rfac}                           $ as stage 0
Nm_n_n1 d_n1 n0 vss vss nmos_lvt nfin=18 l=21n    $ as stage 0
Nm_p_n1 d_n1 n0 vring vring pmos_lvt nfin=24 l=21n $ as stage 0
Ro_n1 d_n1 n1 {6k*rfac}                           $ as stage 0
Nx_n_p1 p1 n1 vss vss nmos_lvt nfin=3 l=42n       $ as stage 0
Nx_p_p1 p1 n1 vring vring pmos_lvt nfin=3 l=42n   $ as stage 0
Nx_n_n1 n1 p1 vss vss nmos_lvt nfin=3 l=42n       $ as stage 0
Nx_p_n1 n1 p1 vring vring pmos_lvt nfin=3 l=42n   $ as stage 0
Cw_d_p1 d_p1 vss {cwire}
Cw_d_n1 d_n1 vss {cwire}
*
* ---- stage 2: p2 = INV(p1), n2 = INV(n1)
Nm_n_p2 d_p2 p1 vss vss nmos_lvt nfin=18 l=21n    $ as stage 0
Nm_p_p2 d_p2 p1 vring vring pmos_lvt nfin=24 l=21n $ as stage 0
Ro_p2 d_p2 p2 {6k*rfac}                           $ as stage 0
Nm_n_n2 d_n2 n1 vss vss nmos_lvt nfin=18 l=21n    $ as stage 0
Nm_p_n2 d_n2 n1 vring vring pmos_lvt nfin=24 l=21n $ as stage 0
Ro_n2 d_n2 n2 {6k*rfac}                           $ as stage 0
Nx_n_p2 p2 n2 vss vss nmos_lvt nfin=3 l=42n       $ as stage 0
Nx_p_p2 p2 n2 vring vring pmos_lvt nfin=3 l=42n   $ as stage 0
Nx_n_n2 n2 p2 vss vss nmos_lvt nfin=3 l=42n       $ as stage 0
Nx_p_n2 n2 p2 vring vring pmos_lvt nfin=3 l=42n   $ as stage 0
Cw_d_p2 d_p2 vss {cwire}
Cw_d_n2 d_n2 vss {cwire}
*
* ---- stage 3: p3 = INV(p2), n3 = INV(n2)
Nm_n_p3 d_p3 p2 vss vss nmos_lvt nfin=18 l=21n    $ as stage 0
Nm_p_p3 d_p3 p2 vring vring pmos_lvt nfin=24 l=21n $ as stage 0
Ro_p3 d_p3 p3 {6k*rfac}                           $ as stage 0
Nm_n_n3 d_n3 n2 vss vss nmos_lvt nfin=18 l=21n    $ as stage 0
Nm_p_n3 d_n3 n2 vring vring pmos_lvt nfin=24 l=21n $ as stage 0
Ro_n3 d_n3 n3 {6k*rfac}                           $ as stage 0
Nx_n_p3 p3 n3 vss vss nmos_lvt nfin=3 l=42n       $ as stage 0
Nx_p_p3 p3 n3 vring vring pmos_lvt nfin=3 l=42n   $ as stage 0
Nx_n_n3 n3 p3 vss vss nmos_lvt nfin=3 l=42n       $ as stage 0
Nx_p_n3 n3 p3 vring vring pmos_lvt nfin=3 l=42n   $ as stage 0
Cw_d_p3 d_p3 vss {cwire}
Cw_d_n3 d_n3 vss {cwire}
*
* ---- enable: en = 0 pulls p0 to vss and n0 to vring. Each forcing device beats the main
* inverter that fights it (that current is limited by Ro to vring/6k); the same pair of devices,
* held off, sits on every other output so that all eight outputs see the same load.
Nf_n_p0 p0 enb vss vss nmos_lvt nfin=8 l=21n      $ force p0 low: gate at vdd, > 4x the Ro-limited current
Nf_p_p0 p0 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off): load matches n0's forcing PMOS
Nf_n_n0 n0 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off): load matches p0's forcing NMOS
Nf_p_n0 n0 en vring vring pmos_lvt nfin=8 l=21n   $ force n0 to vring: Vsg = vring, beats Ro-limited pull-down
Nf_p_p1 p1 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off)
Nf_n_p1 p1 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off)
Nf_p_n1 n1 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off)
Nf_n_n1 n1 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off)
Nf_p_p2 p2 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off)
Nf_n_p2 p2 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off)
Nf_p_n2 n2 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off)
Nf_n_n2 n2 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off)
Nf_p_p3 p3 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off)
Nf_n_p3 p3 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off)
Nf_p_n3 n3 vdd vring vring pmos_lvt nfin=8 l=21n  $ dummy (off)
Nf_n_n3 n3 vss vss vss nmos_lvt nfin=8 l=21n      $ dummy (off)
*
* ---- band bank: output -> switch -> capacitor; switch fins scale with the capacitor
*      (constant RC), minimum grounding device on each plate while the capacitor is out
Ns_p0_b0 p0 b0x s_p0_b0 vss nmos_lvt nfin=1 l=21n $ unit switch, ~6 kOhm on: RC ~1.5 ps, far below the stage delay
Cb_p0_b0 s_p0_b0 vss {0.25f*cfac}                 $ unit step: bands ~6 % apart in frequency
Ng_p0_b0 s_p0_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the capacitor is out
Cw_s_p0_b0 s_p0_b0 vss {cwire}
Ns_p0_b1 p0 b1x s_p0_b1 vss nmos_lvt nfin=2 l=21n $ 2x unit
Cb_p0_b1 s_p0_b1 vss {0.5f*cfac}                  $ 2x unit
Ng_p0_b1 s_p0_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the capacitor is out
Cw_s_p0_b1 s_p0_b1 vss {cwire}
Ns_p0_b2 p0 b2x s_p0_b2 vss nmos_lvt nfin=4 l=21n $ 4x unit
Cb_p0_b2 s_p0_b2 vss {1f*cfac}                    $ 4x unit
Ng_p0_b2 s_p0_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ minimum: grounds the plate while the capacitor is out
Cw_s_p0_b2 s_p0_b2 vss {cwire}
Ns_n0_b0 n0 b0x s_n0_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_n0_b0 s_n0_b0 vss {0.25f*cfac}                 $ as p0
Ng_n0_b0 s_n0_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_b0 s_n0_b0 vss {cwire}
Ns_n0_b1 n0 b1x s_n0_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n0_b1 s_n0_b1 vss {0.5f*cfac}                  $ as p0
Ng_n0_b1 s_n0_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_b1 s_n0_b1 vss {cwire}
Ns_n0_b2 n0 b2x s_n0_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_n0_b2 s_n0_b2 vss {1f*cfac}                    $ as p0
Ng_n0_b2 s_n0_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n0_b2 s_n0_b2 vss {cwire}
Ns_p1_b0 p1 b0x s_p1_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_p1_b0 s_p1_b0 vss {0.25f*cfac}                 $ as p0
Ng_p1_b0 s_p1_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_b0 s_p1_b0 vss {cwire}
Ns_p1_b1 p1 b1x s_p1_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p1_b1 s_p1_b1 vss {0.5f*cfac}                  $ as p0
Ng_p1_b1 s_p1_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_b1 s_p1_b1 vss {cwire}
Ns_p1_b2 p1 b2x s_p1_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_p1_b2 s_p1_b2 vss {1f*cfac}                    $ as p0
Ng_p1_b2 s_p1_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p1_b2 s_p1_b2 vss {cwire}
Ns_n1_b0 n1 b0x s_n1_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_n1_b0 s_n1_b0 vss {0.25f*cfac}                 $ as p0
Ng_n1_b0 s_n1_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_b0 s_n1_b0 vss {cwire}
Ns_n1_b1 n1 b1x s_n1_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n1_b1 s_n1_b1 vss {0.5f*cfac}                  $ as p0
Ng_n1_b1 s_n1_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_b1 s_n1_b1 vss {cwire}
Ns_n1_b2 n1 b2x s_n1_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_n1_b2 s_n1_b2 vss {1f*cfac}                    $ as p0
Ng_n1_b2 s_n1_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n1_b2 s_n1_b2 vss {cwire}
Ns_p2_b0 p2 b0x s_p2_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_p2_b0 s_p2_b0 vss {0.25f*cfac}                 $ as p0
Ng_p2_b0 s_p2_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_b0 s_p2_b0 vss {cwire}
Ns_p2_b1 p2 b1x s_p2_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p2_b1 s_p2_b1 vss {0.5f*cfac}                  $ as p0
Ng_p2_b1 s_p2_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_b1 s_p2_b1 vss {cwire}
Ns_p2_b2 p2 b2x s_p2_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_p2_b2 s_p2_b2 vss {1f*cfac}                    $ as p0
Ng_p2_b2 s_p2_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p2_b2 s_p2_b2 vss {cwire}
Ns_n2_b0 n2 b0x s_n2_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_n2_b0 s_n2_b0 vss {0.25f*cfac}                 $ as p0
Ng_n2_b0 s_n2_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_b0 s_n2_b0 vss {cwire}
Ns_n2_b1 n2 b1x s_n2_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n2_b1 s_n2_b1 vss {0.5f*cfac}                  $ as p0
Ng_n2_b1 s_n2_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_b1 s_n2_b1 vss {cwire}
Ns_n2_b2 n2 b2x s_n2_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_n2_b2 s_n2_b2 vss {1f*cfac}                    $ as p0
Ng_n2_b2 s_n2_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n2_b2 s_n2_b2 vss {cwire}
Ns_p3_b0 p3 b0x s_p3_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_p3_b0 s_p3_b0 vss {0.25f*cfac}                 $ as p0
Ng_p3_b0 s_p3_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_b0 s_p3_b0 vss {cwire}
Ns_p3_b1 p3 b1x s_p3_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_p3_b1 s_p3_b1 vss {0.5f*cfac}                  $ as p0
Ng_p3_b1 s_p3_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_b1 s_p3_b1 vss {cwire}
Ns_p3_b2 p3 b2x s_p3_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_p3_b2 s_p3_b2 vss {1f*cfac}                    $ as p0
Ng_p3_b2 s_p3_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_p3_b2 s_p3_b2 vss {cwire}
Ns_n3_b0 n3 b0x s_n3_b0 vss nmos_lvt nfin=1 l=21n $ as p0
Cb_n3_b0 s_n3_b0 vss {0.25f*cfac}                 $ as p0
Ng_n3_b0 s_n3_b0 band0 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_b0 s_n3_b0 vss {cwire}
Ns_n3_b1 n3 b1x s_n3_b1 vss nmos_lvt nfin=2 l=21n $ as p0
Cb_n3_b1 s_n3_b1 vss {0.5f*cfac}                  $ as p0
Ng_n3_b1 s_n3_b1 band1 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_b1 s_n3_b1 vss {cwire}
Ns_n3_b2 n3 b2x s_n3_b2 vss nmos_lvt nfin=4 l=21n $ as p0
Cb_n3_b2 s_n3_b2 vss {1f*cfac}                    $ as p0
Ng_n3_b2 s_n3_b2 band2 vss vss nmos_lvt nfin=1 l=21n $ as p0
Cw_s_n3_b2 s_n3_b2 vss {cwire}
.ends ring
