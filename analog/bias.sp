* Mulvane bias: two resistor-referenced currents, 10 uA each at tt, proportional to 1/R.
* Ports: vdd vss en ib_cp ib_reg
*
* The reference is the gate-source voltage of Nref at its own current density, held across
* Rref:  I = Vgs(Nref) / (40k * rfac).  Nref runs at ~7.5 uA per fin (L = 42 nm), above its
* zero-temperature-coefficient point, so its Vgs rises slightly when hot; that offsets the
* smaller Raux current at slow (lower vdd, larger rfac). I * rfac is therefore flat: into the
* regulator's tail diode 10.30 / 10.05 / 10.41 uA at tt / slow / fast (reg bench, ib_rfac_ua),
* 3.6 % from end to end, so Icp * R of the loop filter stays flat over the +-20 % resistor
* spread. I itself moves as 1/rfac: 10.30 / 8.38 / 13.02 uA.
*
* Loop: Nref (common source, load Raux) senses x = I * Rref against its own Vgs; y drives Nm3,
* whose current sets the PMOS mirror gate g; Np1 feeds x. x up -> y down -> less Nm3 current
* -> g up -> less current into Rref: negative feedback, dominant pole at y (Cc), loop gain
* gm(Nref) * Raux * gm(Nm3) * Rref ~ 40 dB.
* Start-up: Raux feeds y from vdd, so the zero-current state can't hold: with no current y
* rises, Nm3 pulls g down and the mirror turns on. No separate start-up path is needed.
* Settles to 1 % in 12 to 18 ns after en rises, with no overshoot (transient, three corners).
* en = 0: enb high opens Nsw_a (no Raux current), Noff_y grounds y (Nm3 off), Nup lifts g to
* vdd (every mirror off). Static supply current then 1.1 / 40 / 0.05 nA at tt / slow / fast (reg
* bench, bias_off_na: leakage).
* Outputs source current from vdd into the consumer's diode-connected NMOS (pin ~0.33 V);
* x sits at ~0.40 V, close to the pins, so the mirror's drain voltages nearly match.
.subckt bias vdd vss en ib_cp ib_reg
* enable inverter
Nen_n enb en vss vss nmos_lvt nfin=1 l=21n      $ minimum: drives three small gates only
Nen_p enb en vdd vdd pmos_lvt nfin=1 l=21n      $ minimum
Cw_enb enb vss {cwire}
* Raux branch: sets Nref's current density (~7.5 uA at tt) and pulls y up at start
Nsw_a ya enb vdd vdd pmos_lvt nfin=2 l=21n      $ switch, ~3 kOhm on: small against Raux
Cw_ya ya vss {cwire}
Raux ya y {40k*rfac}
Cw_y y vss {cwire}
Noff_y y enb vss vss nmos_lvt nfin=1 l=21n      $ holds y low when off; leakage only when on
Nref y x vss vss nmos_lvt nfin=1 l=42n          $ reference Vgs: 1 fin at ~7.5 uA, near-flat Vgs over corners; 2x L for matching
Cc y vss {100f*cfac}                            $ dominant pole of the loop: no overshoot at any corner, 1 % in < 20 ns
* gain stage into the mirror gate
Nm3 g y vss vss nmos_lvt nfin=2 l=42n           $ ~10 uA at Vgs ~0.37 V; 2x L for output resistance
Cw_g g vss {cwire}
Nup g en vdd vdd pmos_lvt nfin=1 l=21n          $ off switch: pulls the mirror gate to vdd when en = 0
* PMOS mirror, all 4 fins at 3x L: Vsg ~0.38 V at 10 uA, long L for matching and output resistance
Np0 g g vdd vdd pmos_lvt nfin=4 l=63n           $ diode of the mirror, carries Nm3's current
Np1 x g vdd vdd pmos_lvt nfin=4 l=63n           $ feeds Rref: the referenced current
Rref x vss {40k*rfac}                           $ 40k: Vgs(Nref) ~0.40 V / 10 uA
Cw_x x vss {cwire}
Npcp ib_cp g vdd vdd pmos_lvt nfin=4 l=63n      $ 1:1 output to the charge pump
Npreg ib_reg g vdd vdd pmos_lvt nfin=4 l=63n    $ 1:1 output to the regulator's OTA tail
.ends bias
