# Regulator: vring drifted above vctrl with the ring held

What failed: in the reg bench at tt, with the ring held by ring_en = 0 (as at wake), vring sat
24 mV above vctrl at vctrl = 0.50 V and the wake figure could not be read ("vring not within
5 mV of vctrl 5 ns before the ring starts").

Cause: a held ring draws leakage only; the wide pass device leaks more than that even with its
gate near vdd, where the OTA's mirror output runs out of gain.

Fix: a minimum load. First a 30 uA current sink; then, for the loop's margin on the real ring
(reg-compensation.md), Rb = 2 kOhm * rfac, which also serves here.
