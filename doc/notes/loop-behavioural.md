# loop: behavioural PLL (benches/behavioural)

Deck benches/behavioural/pll.cir: XSPICE PFD (two d_dff, d_and reset 40 ps), pump as a
B-source current Icp·(up - dn) behind dac_bridge edges of 10 ps, filter R + C1 in series with
C2 in shunt (real R and C), VCO as a phase integrator f = f0 + Kvco·(v - v0) (excess phase on
1 nF), fb and the output clock from the same phase (fb = phase/16). Reference 250 MHz pulse.
No kit models. Loop values from model/loop.py: Kvco 15 GHz/V, N 16, Icp 40 uA, C1 100 pF,
zeta 1.5 → R 1568 ohm, C2 = C1/40 = 2.5 pF; closed_loop() with the detector's delay and no
regulator pole: bw 14.72 MHz, peaking 0.80 dB, pm 64.9 deg, fn 3.04 MHz.

## Run

`cd /work/main && env PYTHONPATH=. python3 benches/behavioural/run.py --plot benches/behavioural/lock.png`
(600 ns, largest step 2 ps, trap; about 21 s for both starts):

| start | first-edge error | worst \|err\|, last 10 cycles | fout error, last 10 cycles | \|err\| < 20 ps from | vctrl at end |
|---|---|---|---|---|---|
| VCO -1 %, fb lagging (slow_lag) | +149.4 ps | 5.21 ps | +17.0 ppm | 329 ns | 0.40266 V |
| VCO +1 %, fb leading (fast_lead) | -150.0 ps | 3.47 ps | -12.3 ppm | 313 ns | 0.39734 V |

Both lock with the correction of the right sign (lock.png). vctrl reaches its final value
(0.4 V ± 40 MHz/Kvco = ±2.67 mV) within about 30 ns; the phase error then returns with the
slow closed-loop pole near the filter zero (R·C1 = 157 ns), so 600 ns ends with a few ps still
draining and a frequency error of 10-20 ppm that belongs to that tail.

Step check: `... run.py --dir build/behavioural/tmax1p --tmax 1e-12` gave 3.66 / 3.73 ps and
+18.4 / -26.1 ppm; `... run.py --dir build/behavioural/long --tstop 1200e-9` gave 1.41 / 1.97 ps
and +4.1 / +6.6 ppm.

## Failures met

1. First-edge phase error 161 ps, not the 150 ps asked. Cause: the initial fb phase (th0) was
   set from fref alone, while the divided VCO runs at f0/N (1 % off) until the first
   comparison: 1 % of 1.16 ns = 11.5 ps. Fix: th0 = -(f0/N)·(tref0 + 5 ps + dphi0); the run
   above prints +149.4 / -150.0 ps.
2. Residual limit cycle of 1-2 ps (the 1200 ns run: error drifting -0.9 → -1.4 ps, then a
   kick). Cause: adc_bridge and the XSPICE gates act at analog time points, so pump pulse
   widths are quantised to the time step (2 ps): a dead band of about one step. Not a loop
   fault: phase errors below about one step are under the model's resolution. Fix: none needed for sizing; a
   smaller --tmax shrinks it at proportional cost.

## Check that a broken loop fails

On a copy with the pump's sign reversed (`Bcp vctrl 0 ...`), run.py with `--tstop 200e-9`
exited 1: "reference edge at 4.101e-08 s has no feedback edge within half a period" (fb
slipped a cycle). The runner never prints a figure for a loop that miscounts.
