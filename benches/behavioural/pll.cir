* Mulvane behavioural loop: PFD (two D flip-flops, AND reset), switched-current pump,
* R-C1-C2 filter, VCO as a phase integrator, divide by N from the VCO phase.
* Behavioural parts only: this deck sizes and checks the loop arithmetic, it is not the IP.
* Runs alone (ngspice -b pll.cir, no kit models); benches/behavioural/run.py rewrites the
* values of the .param lines below and reads pll.data.

* --- loop values (run.py sets these from model/loop.py) ---
.param icp = 40u
.param r = 1.568k
.param c1 = 100p
.param c2 = 2.5p
.param kvco = 15g
.param n = 16
.param fref = 250meg
* --- start: VCO frequency at v0 (the preset control), phase of the first fb edge ---
.param v0 = 0.4
.param f0 = 3.96g
.param dphi0 = 150p

.param fnom = {n*fref}
.param tref0 = 1n
* fb's phase (ref cycles) at t = 0 puts its first rising edge dphi0 after ref's first (fb lags;
* f0/n: the divided VCO runs at f0/N until the first comparison)
.param th0 = {-(f0/n)*(tref0 + 5p + dphi0)}

* reference: 250 MHz, 0..1 V, 10 ps edges; crosses 0.5 V at tref0 + 5 ps + k/fref
Vref ref 0 PULSE(0 1 {tref0} 10p 10p {0.5/fref - 10p} {1/fref})

* detector: D = 1, clocked by ref and fb; AND of up and dn resets both after 40 ps
Abr_in [ref fb] [ref_d fb_d] adc_thr
Aone one hi
Aff_up one ref_d NULL rst up upb dff
Aff_dn one fb_d NULL rst dn dnb dff
Arst [up dn] rst and_rst
.model adc_thr adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1p fall_delay=0.1p)
.model hi d_pullup
.model dff d_dff(clk_delay=0.1p set_delay=0.1p reset_delay=0.1p rise_delay=0.1p fall_delay=0.1p)
.model and_rst d_and(rise_delay=40p fall_delay=0.1p)

* pump: Icp into vctrl while up, out while dn (10 ps switch edges)
Abr_out [up dn] [vup vdn] dac_sw
.model dac_sw dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
Bcp 0 vctrl I = {icp}*(v(vup) - v(vdn))

* filter: R in series with C1, C2 in shunt; both start at v0
R1 vctrl x {r}
C1 x 0 {c1} IC={v0}
C2 vctrl 0 {c2} IC={v0}

* VCO: f = f0 + Kvco (v - v0). exc integrates f - fnom (VCO cycles) on 1 nF fed by 1 nA per Hz,
* so the VCO phase is fnom t + exc: a small node voltage, not thousands of cycles.
Bvco 0 exc I = 1n*({f0 - fnom} + {kvco}*(v(vctrl) - {v0}))
Cexc exc 0 1n IC=0
* output clock and divide by N of the same phase (fb: ref cycles = VCO cycles / N)
Bout out 0 V = 0.5 + 0.5*tanh(5*sin(2*pi*({fnom}*time + v(exc))))
Bfb fb 0 V = 0.5 + 0.5*tanh(20*sin(2*pi*({fref}*time + v(exc)/{n} + {th0})))

.options method=trap
.control
tran 1p 600n 0 2p uic
wrdata pll.data v(ref) v(fb) v(out) v(vctrl)
echo mulvane_run_complete
.endc
.end
