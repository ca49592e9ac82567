# Regulator: how the bench measures it with the ring running

The ring's supply current is a train of edge pulses, not a DC load, so the regulator is
measured in transient with the real ring running (benches/reg.py, `ring_run`):

- vctrl carries its DC level plus fourteen 1 mV tones from 40 MHz to 2.4 GHz, all whole
  multiples of 40 MHz, each starting from zero at a staggered, seeded delay after the ring has
  started.
  The source reaches vctrl through 100 Ohm * rfac (the filter's low impedance).
- Over a 25 ns window (whole periods of every tone, uniform 5 ps grid after `linearize`) a DFT
  at each tone gives H(f) = vring / vctrl, pin to pin, and the ring's admittance
  Y(f) = i_ring / vring, with i_ring read by a 0 V source between the regulator and the ring.
- bw_mhz: where |H| / |H(40 MHz)| falls through 1/sqrt(2), interpolated in log |H| against
  log f.
- pm_deg: the regulator is a unity-gain follower of an ideal differential input, so
  H = T / (1 + T) and its own loop gain is T = H / (1 - H); the margin is 180 deg plus the phase
  of T where |T| crosses 1 (interpolated in log f, the phase from the two tones around the
  crossing only: at low frequency 1 - H is tiny and its phase is noise). A follower whose |T|
  never crosses 1 within the tones fails the bench.
- track_err_mv: mean(vring) - mean(vctrl) over the window (the tones average to zero there).
- wake_ns: separate runs at 0.30, 0.40 and 0.50 V (20 ps step, no tones): en (reg_en) pin
  rising through vdd/2 to vring within 5 mV of vctrl for good, with the ring held by
  ring_en = 0 as the control logic holds it.
- noise_nv_rthz: .noise needs a linear load, so the ring is replaced by its measured average
  load: a noiseless current I0 + g (v - V0), g = Re Y at the 40 and 80 MHz tones, and C from a
  least-squares fit of Im Y / w over 100 MHz to 1 GHz. The vctrl source resistor is noiseless
  (noisy=0): only the regulator's and the bias block's own noise is counted.
  The same linear deck gives an .ac H(f), whose bandwidth and margin are logged
  (reg_runs.txt in the run folder) beside the transient ones as a cross-check.

Runs: vctrl 0.30, 0.40, 0.50 V at band 0 (lightest load) and 0.30, 0.50 V at band 7
(heaviest); every figure printed is the worst of the five. The time step is 5 ps (50 steps a
cycle at 4 GHz) with gear integration (see reg-trap-timestep.md).

Check of T = H / (1 - H): a scratch copy of the regulator with its feedback input on a separate
node, the loop broken by 1 MH / 1 F, on the same linear load (tt, vctrl = 0.30 V, ring load
24 uA, 0.30 mS, 0.02 pF), gave the true loop gain's crossover at 376 MHz and 78.9 deg; the
follower method on the closed loop's H gave 362 MHz and 78.6 deg.
