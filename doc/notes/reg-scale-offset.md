# reg: the 4x pass device missed the wake tolerance at slow

Change under test: the regulator scaled for the x4 ring (design review R13): pass device
224 -> 896 fins (4x), Rb 2 kOhm -> 1 kOhm (half, not a quarter: the x4 ring's own conductance
carries most of the output pole's g, and a quarter would cost another 0.4 mA).

## What failed

`signoff sim signoff/mulvane.toml reg --corner slow`: "wake_v500: not within 0.005 of its final
value at 4e-08 s (off by 0.00596834)". The wake runs (ring held by ring_en = 0, as the logic
holds it) settled in about 14 ns, but to a static offset: vring - vctrl = +3.6 / +3.7 / +6.0 mV
at vctrl 0.30 / 0.40 / 0.50 V, 40 ns after en; the bench wants 5 mV of vctrl.

## Cause

With the ring held the pass device carries only Rb's current. 896 fins at Rb's 0.42 mA run at
about half the current a fin of the first cut (224 fins at 0.21 mA), so its Vsg falls and the
pass gate pg sits higher above the OTA's diode side dm than it did: the five-transistor OTA's
systematic offset (its output away from the mirror's balance, over its finite gain) grows with
that difference.

## Fix

Pass device 448 fins: with Rb at 1 kOhm the held current a fin is the first cut's again. Same
bench and corner: vring - vctrl = +1.6 / +1.2 / +0.1 mV at 40 ns, settled within 5 mV in 16.33 /
13.85 / 14.47 ns at vctrl 0.30 / 0.40 / 0.50 V (wake_ns 16.33; the logic waits 32 ns). Running, the x4 ring adds its current on the same 448
fins, so the drop at slow, 0.50 V, is the row to watch (track_err_mv, pg above the tail).
