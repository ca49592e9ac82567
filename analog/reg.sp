* Mulvane regulator: vring follows vctrl (unity gain), ring supply from a PMOS pass device.
* Ports: vdd vss en ib vctrl vring
*
* NMOS-input five-transistor OTA: vctrl on the output side, vring fed back on the diode side,
* output pg drives the gate of the PMOS pass device Npass (vdd to vring); decap on vring.
* vring up -> more current in Nin_m -> the mirror lifts pg -> less pass current: negative loop.
* Tail: ib (10 uA from the bias block, into the diode Ndio) mirrored 1:15 to 150 uA.
*
* Load: the ring (width-scaled x4, design review R13) draws 4x its first cut's current and
* small-signal conductance (reg bench, transient tones; figures in the ring's datasheet). Rb
* (1 kOhm * rfac) is a fixed part of the load: it keeps the output pole g / C above the loop's
* crossover whatever the band, and holds vring when the ring is held (ring_en = 0) and draws
* only leakage. It was 2 kOhm beside the unscaled ring; it is halved, not quartered: the ring's
* own conductance now carries most of g, and 1 kOhm keeps Rb's cost at 0.4 mA at 0.40 V
* (0.5 kOhm would add 0.4 mA more, about 0.3 mW, for no margin the loop needs).
* Compensation: pg is the dominant pole (Cc = 3 pF * cfac to vdd); the output node carries only
* the small decap and device capacitance, so its pole g / C stays above the crossover.
* Crossover ~ gm(Nin) / (2 pi Cc) times gm(Npass) / g(load): it moves ~8x from slow to fast
* (weak-inversion gm ~ I / T, tail ~ 1/rfac, Cc ~ cfac): 150 MHz at slow to 1.26 GHz at fast,
* with 71 to 85 deg of margin (reg bench).
* Noise: inside the loop bandwidth vring carries the OTA's input-referred noise. Each input device
* runs at 75 uA in weak inversion (gm ~1.6 mS at 125 C): 5.4 to 6.2 nV/rtHz at 10 MHz at slow
* (.noise; worst at vctrl = 0.50 V, where the input pair nears its upper headroom).
* Headroom at slow (vdd 0.665 V): 128-fin inputs keep Vgs ~0.22 V, so the tail keeps ~0.1 V at
* vctrl = 0.30 V; the 48-fin load keeps Vsg ~0.3 V, so dm stays above the tail at vctrl = 0.50 V.
* en = 0: Noff_pg pulls pg to vdd (pass off, ring stops), Noff_t grounds the tail mirror.
.subckt reg vdd vss en ib vctrl vring
* enable inverter
Nen_n enb en vss vss nmos_lvt nfin=1 l=21n       $ minimum: drives one switch gate
Nen_p enb en vdd vdd pmos_lvt nfin=1 l=21n       $ minimum
Cw_enb enb vss {cwire}
* tail current
Ndio ib ib vss vss nmos_lvt nfin=2 l=42n         $ consumer diode of the bias mirror, pin ~0.37 V at 10 uA
Noff_t ib enb vss vss nmos_lvt nfin=1 l=21n      $ grounds the mirror gate when en = 0
Ntail tl ib vss vss nmos_lvt nfin=30 l=42n       $ 1:15 of Ndio: 150 uA tail, set by the noise; 2x L for output resistance
Cw_tl tl vss {cwire}
* input pair: weak inversion for gm/I, many fins for a low Vgs (headroom at vctrl = 0.30 V)
Nin_m dm vring tl vss nmos_lvt nfin=128 l=21n    $ feedback input, 0.6 uA/fin at 75 uA: weak inversion
Nin_p pg vctrl tl vss nmos_lvt nfin=128 l=21n    $ control input, matched to Nin_m
* PMOS mirror load, 2x L for output resistance
Nld_m dm dm vdd vdd pmos_lvt nfin=48 l=42n       $ diode: Vsg ~0.3 V at slow, dm above the tail up to vctrl = 0.50 V
Nld_p pg dm vdd vdd pmos_lvt nfin=48 l=42n       $ mirror, its output is the pass gate
Cw_dm dm vss {cwire}
Cw_pg pg vss {cwire}
Noff_pg pg en vdd vdd pmos_lvt nfin=2 l=21n      $ pass gate to vdd when en = 0
Cc pg vdd {3p*cfac}                              $ dominant pole at pg: >= 60 deg margin at fast, >= 90 MHz at slow
* pass device and output
Npass vring pg vdd vdd pmos_lvt nfin=448 l=21n   $ 2x for 2x Rb current: held, the same current a fin as the first cut (static offset); running, Rb 0.42 mA + the x4 ring at slow, 0.50 V (0.165 V drop)
Rb vring vss {1k*rfac}                           $ fixed load: output pole and hold with the ring held (see Load)
Cdec vring vss {50f*cfac}                        $ decap: small, so the output pole g / C stays above the crossover
.ends reg
