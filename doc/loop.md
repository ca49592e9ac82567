# Loop sizing, from the measured oscillator gain

The filter is sized on the closed-loop -3 dB bandwidth and peaking (design review R1), from
figures measured at the typical corner; the arithmetic is model/loop.py (continuous-time
charge-pump PLL, type II, third order, with the regulator's pole and the detector's sampling
delay e^(-s·Tref/2); tests/test_loop.py holds it to the second-order formulas). This is
arithmetic on measured figures, not the model bench: the rows bandwidth and peaking wait for
the edge-by-edge model (signoff/pending).

## Measured inputs (tt: tt, 0.7 V, 25 °C)

| quantity | value | run |
|---|---|---|
| Kvco at the lock point (band 6, vctrl 0.409 V, 4.0 GHz) | 9.44 GHz/V | loop bench preset, `signoff sim signoff/mulvane.toml loop --corner tt` (secant of two points in band 6) |
| Kvco over bands at 0.40 V, tt | 5.46 to 18.07 GHz/V | ring bench, `signoff sim signoff/mulvane.toml ring --corner tt` (doc/datasheet.md, Ring) |
| Icp (up / down at 0.40 V) | 40.64 / 40.65 µA | pump bench, `signoff sim signoff/mulvane.toml pump --corner tt` (doc/datasheet.md, Detector, charge pump and loop filter) |
| regulator -3 dB bandwidth (worst over the window) | 420 MHz | reg bench, `signoff sim signoff/mulvane.toml reg --corner tt` |
| N, fref | 16, 250 MHz | |

## Arithmetic

    ωn = sqrt(Icp·Kvco / (N·(C1 + C2)))
       = sqrt(40.64 µA · 2π·9.44 GHz/V / (16 · 102.5 pF))  →  fn = 2.43 MHz
    ζ  = R·C1·ωn / 2;  ζ = 1.5  →  R = 2·1.5 / (C1·ωn) = 1.96 kΩ  →  R = 2.0 kΩ (ζ = 1.53)
    C2 = C1/40 = 2.5 pF:  filter zero 1/(2π·R·C1) = 0.80 MHz,  third pole 1/(2π·R·C1·C2/(C1+C2)) = 32.6 MHz

C1 = 100 pF and Icp = 40 µA are the plan's (design review R3: a large Icp and a small R for the
resistor's noise). The bias is resistor-referenced, so Icp·R stays flat over the ±20 % spread
(design review R2): the pump bench's icp_r_mv was 59.5 / 57.7 / 60.5 mV at tt / slow / fast
with the first-cut R = 1.5 kΩ (Icp 40.6 / 32.8 / 51.7 µA).

| with R = 2.0 kΩ, C1 = 100 pF, C2 = 2.5 pF, Icp = 40.64 µA, Kvco 9.44 GHz/V | -3 dB bandwidth | peaking | phase margin |
|---|---|---|---|
| second order with C2 | 10.26 MHz | 0.72 dB | 71.2° |
| + regulator pole at 420 MHz | 10.50 MHz | 0.73 dB | 70.2° |
| + detector sampling delay | 11.96 MHz | 0.78 dB | 64.9° |

At the lock point the loop sits in the middle of the 6 to 18 MHz row with 1.2 dB of peaking to
spare. Over the bands at tt the measured Kvco runs 5.46 to 18.07 GHz/V, which with one pump
current spans 6.3 to 24.9 MHz (same arithmetic): the top bands would exceed 18 MHz, so the pump
current needs a per-band trim (design review R2: the measured Kvco moves more than ±30 %). That
trim comes with the model bench, which judges bandwidth and peaking for every band at every
corner; until then the rows stay pending.

The first transistor loop runs used R = 1.5 kΩ (ζ = 1.15, 8.4 MHz, 1.18 dB by the same
arithmetic); the loop bench's figures in doc/datasheet.md name the value they ran with.

## Loop bench (benches/loop.py): how it starts, and what it prints

The bench starts the whole transistor deck as the logic does after a wake (interfaces of the
logic, "Wake"; design review R16), at N = 16, in the band the logic's own search takes:

1. Fits at the corner (regulator + ring + buffer decks of benches/vco.py, one after another):
   vmid from a .op of its block with preset high; the band by model.mulvane.band_search_pick
   over the ring's frequency at vmid in the trial bands only (three decks); the control
   voltage giving 4.0 GHz in that band by a secant from vmid (first step on a 10 GHz/V guess,
   within 0.1 %); Kvco at the start from the secant's last two points (within 30 mV).
2. The deck: reg_en high and preset low throughout; vctrl and the filter's C1 node at the
   start's voltage by .ic (held, as in standby); the ring held (ring_en low), both buffers
   parked (buf_en low), the dividers and the detector reset, the pump off. ring_en = buf_en = 1
   on reference edge K-4 (edge 0, 0.5 ns), div_run = pfd_rstb = 1 on edge K (16.5 ns),
   cp_en = 1 on edge K+2. Each control's source edge is 50 ps after the reference pin's rising
   crossing (as a flip-flop's clock-to-Q), through two kit INVx1 cells. The reference comes
   through two plain inverters of the kit INVx2's size (benches/drive.py PLAIN_INV), from a
   source whose edges from K+1 on come 150 ps early: a step of the reference's phase, so that
   fb lags ref K+1 by the start's own offset plus 150 ps.
3. The model (model/mulvane.py Plant) with parameters fitted in the same bench at the same
   corner (the band's ring points of step 1; the model bench's fit functions for the ring's
   start, the pump and detector, the regulator's pole and the dividers; the deck's own measured
   ref-pin-to-control-pin delay as t_cq), driven through the same sequence: 8 cycles with only
   reg_en high (its v_ring settles, as the deck's operating point has it), then the controls
   on the same edges, ref_shift_s = -150 ps on every edge from K+1.

Figures: phase_err_ps = max |fb - ref| over the last ten reference edges of the run; fout_err_ppm
from outp's rising edges over those ten cycles; power_mw = mean of vdd·I(vdd) over them (the
bench's drivers on their own supply; buffer and its 20 fF loads in); first_err_ps = fb - ref
at edge K+1; and

    model_err_pct = 100 · max over j of |e_model(j) - e_tr(j)| / 150 ps,

where e(j) = t_fb - t_ref at reference edge K+j, each reference edge paired with its nearest fb
edge (model.measure.phase_errors, for both), j = 1 up to the run's last reference edge whose fb
edge lies in the run (every compared cycle of the transistor run, start included).
