# Regulator: phase margin lost twice (stand-in ring, then the real ring)

1. What failed: the first cut (no compensation capacitor, 2 pF decap, 160-fin pass) had a
phase margin of 18.7 deg and 9.7 dB of peaking at tt on a stand-in ring load (g = 6.2 mS,
C = 0.17 pF; .ac on that load, scratch deck). Cause: the pass-gate pole (~85 MHz, loop gain
~80) and the output pole g / C (~450 MHz) too close. Fix then: Cc = 1.5 pF on pg, decap 0.5 pF:
75 to 79 deg on the stand-in (transient tones, tt).

2. What failed: on the real ring (analog/ring.sp) the margin fell to 24 deg at vctrl = 0.30 V
and 21.5 deg at 0.40 V (band 0, tt, transient tones; |H| peaked at 2.4 and 2.6). Cause: the
real ring draws 21 uA at 0.30 V and 61 uA at 0.40 V, with 0.32 to 0.39 mS of small-signal
conductance, 10 to 20 times less than the stand-in, so the output pole g / C fell to ~100 MHz,
below the crossover. Fix: a fixed resistive load Rb = 2 kOhm * rfac on vring (g_load >= 0.8 mS
whatever the band), decap cut to 50 fF, Cc = 3 pF; pass device 224 fins so that pg stays above
the tail with Rb's current at slow and vctrl = 0.50 V. Checked first by .ac on the ring's
measured load at the three corners (scratch), then by the bench.
