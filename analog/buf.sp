* Mulvane buffer: restores the ring's swing (0..vring, 0.30 to 0.50 V) to full vdd swing.
* Ports: vdd vss en inp inn outp outn
*   en         : 1 runs the buffer; 0 parks it with outp low and outn high and no static current
*   inp, inn   : a pair of complementary ring outputs (p0/n0 for the output, p2/n2 for the divider)
*   outp, outn : 0..vdd, outp in phase with inp; each drives 20 fF (the link) or a divider clock pin
*
* Each side: the ring output is AC-coupled (Cc) into an inverter on vdd that is biased at its own
* switching point by Rf (output to input). The inverter then sees the ring's swing centred on its
* threshold whatever vring is, so a 0.3 V swing gives a full-swing edge with no static fight, and
* a threshold offset of the inverter (mismatch, corner) moves its bias point with it instead of
* moving the duty cycle. Two inverters follow (gain and drive, fan-out ~3); a weak cross-coupled
* pair between the two middle nodes (w) holds them complementary, so the output duty cycle
* is set by the crossing of the pair, not by one side's threshold.
* Duty (outp at vdd/2, tt, vctrl 0.40 V, band 3; scratch runs of the buffer bench's own point
* and seeds, 2026-12-21): the w nodes cross at 50.0 to 50.3 %; the output driver sets the rest.
* At 12/18 fins its fall into 20 fF came ~3 ps after its rise: 51.0 %. 14/16 gave 49.7 %,
* 14/17 50.0 % (buffer bench at tt: duty_nom 50.02, 20 seeds 49.08 to 52.39 %). Of the seeds'
* spread, the buffer's own devices and the ring's give about equal parts (seed 13: +1.6 and
* +1.1 %). A pair of 3 fins a device
* narrowed it by ~15 % (seeds 11 and 13: 49.2 / 52.0 % against 49.1 / 52.4 %), but with 2 or 3
* fins the ring-top deck (band 7, vctrl = vdd - 0.12 V) stops at fast ("timestep too small" on
* the en driver's static node, doc/notes/buf-duty-centre.md): the pair stays at 1 fin. A
* 6/9-fin middle stage moved nothing.
*   Cc = 6 fF against ~1.5 fF of input-inverter gate and Miller load: ~80 % of the swing
*   reaches x; the ring output sees ~1.2 fF.
*   Rf = 200 kOhm: Rf (Cc + Cin) ~1.5 ns, six ring periods at 4 GHz, so the bias point holds
*   over a cycle (droop < 10 % of the swing) and settles within a few ns of wake.
* Enable (design review R14): with the ring stopped, self-biased inputs would sit at the
* switching point and draw crowbar current. en = 0 opens a transmission gate in series with each
* Rf and drives xp to vss and xn to vdd, the states of a ring held with p0 low and n0 high, so
* every inverter sits at a rail (yp high, wp low, outn high; yn low, wn high, outp low), the
* cross-coupled pair agrees with them and Rf carries nothing: leakage only. Measured (buffer
* bench, `signoff sim signoff/mulvane.toml buffer --corner C`, 2026-12-21, these sizes, each
* buffer on its own supply, ring held or its supply off, worst): 7.7 / 215 / 0.48 nA a buffer
* at tt / slow / fast, outp and outn within 0.06 mV of their rails. After en rises (with ring
* en, as the logic does, or 5 ns after it) the bias point returns through Rf and the switch:
* full swing at the steady duty (within 2 %) 2.9 / 3.6 / 2.0 ns after the en pin, inside the
* 16 ns the logic leaves before the dividers run. With en = 1 the swing is 100.8 / 100.1 /
* 100.9 % of vdd and the duty 50.0 / 49.9 / 50.0 % (vctrl 0.40 V, band 3).
.subckt buf vdd vss en inp inn outp outn
* ---- enable inverter
Ne_n enb en vss vss nmos_lvt nfin=1 l=21n         $ minimum: drives three 1-fin gates
Ne_p enb en vdd vdd pmos_lvt nfin=1 l=21n         $ minimum
Cw_enb enb vss {cwire}
* ---- p side: inp -> xp -> yp (inverted) -> wp (in phase) -> outn (inverted)
Cc_p inp xp {6f*cfac}                            $ coupling, see above
Cw_xp xp vss {cwire}
Ni_n_p yp xp vss vss nmos_lvt nfin=2 l=21n       $ self-biased input inverter: small gate load on the ring
Ni_p_p yp xp vdd vdd pmos_lvt nfin=3 l=21n       $ 3/2: switching point near vdd/2
Rf_p yp rp {200k*rfac}                           $ bias at the switching point, see above
Nt_n_p rp en xp vss nmos_lvt nfin=1 l=21n         $ Rf switch: ~13 kOhm near mid-rail at slow (scratch .op, 0.38 V), small beside Rf
Nt_p_p rp enb xp vdd pmos_lvt nfin=1 l=21n        $ p half of the switch
Cw_rp rp vss {cwire}
Npk_p xp enb vss vss nmos_lvt nfin=1 l=21n        $ park: xp to vss while en = 0
Cw_yp yp vss {cwire}
Nm_n_p wp yp vss vss nmos_lvt nfin=4 l=21n       $ fan-out ~2 from the input inverter; 6/9 moved no duty
Nm_p_p wp yp vdd vdd pmos_lvt nfin=6 l=21n       $ 3/2: w crosses vdd/2 at 50.0 to 50.3 % duty (tt)
Cw_wp wp vss {cwire}
No_n_p outn wp vss vss nmos_lvt nfin=14 l=21n    $ 31 fins: 20 fF in ~12 ps, fan-out 3 from w
No_p_p outn wp vdd vdd pmos_lvt nfin=17 l=21n    $ 17/14: even rise and fall into 20 fF (12/18: fall 3 ps late)
* ---- n side: inn -> xn -> yn -> wn -> outp, mirror image of the p side
Cc_n inn xn {6f*cfac}                            $ as Cc_p
Cw_xn xn vss {cwire}
Ni_n_n yn xn vss vss nmos_lvt nfin=2 l=21n       $ as Ni_n_p
Ni_p_n yn xn vdd vdd pmos_lvt nfin=3 l=21n       $ as Ni_p_p
Rf_n yn rn {200k*rfac}                           $ as Rf_p
Nt_n_n rn en xn vss nmos_lvt nfin=1 l=21n         $ as Nt_n_p
Nt_p_n rn enb xn vdd pmos_lvt nfin=1 l=21n        $ as Nt_p_p
Cw_rn rn vss {cwire}
Npk_n xn en vdd vdd pmos_lvt nfin=1 l=21n         $ park: xn to vdd while en = 0
Cw_yn yn vss {cwire}
Nm_n_n wn yn vss vss nmos_lvt nfin=4 l=21n       $ as Nm_n_p
Nm_p_n wn yn vdd vdd pmos_lvt nfin=6 l=21n       $ as Nm_p_p
Cw_wn wn vss {cwire}
No_n_n outp wn vss vss nmos_lvt nfin=14 l=21n    $ as No_n_p
No_p_n outp wn vdd vdd pmos_lvt nfin=17 l=21n    $ as No_p_p
* ---- cross-coupled pair on the middle nodes: aligns the two sides (see the header)
Nx_n_p wp wn vss vss nmos_lvt nfin=1 l=21n       $ weak: aligns; 2 or 3 fins stop a deck at fast (header)
Nx_p_p wp wn vdd vdd pmos_lvt nfin=1 l=21n       $ weak, as Nx_n_p
Nx_n_n wn wp vss vss nmos_lvt nfin=1 l=21n       $ as Nx_n_p
Nx_p_n wn wp vdd vdd pmos_lvt nfin=1 l=21n       $ as Nx_p_p
.ends buf
