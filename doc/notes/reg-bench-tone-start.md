# Regulator bench: tones started during the wake

What failed: the first bench drew each tone's start delay as T_TONE minus up to one tone
period; for the 20 MHz tone that is up to 50 ns before T_TONE, so tones could start at 0.7 ns
and 9.6 ns, inside the wake measurement (en at 1 ns, ring_en at 30 ns; now 40 ns) and, when negative,
before the run.

Cause: the stagger was sized by the tone period, not bounded by the wake window.

Fix: each tone starts after T_TONE, at a seeded offset of at most 4 ns (T_STAGGER). The wake is
read before any tone starts; the DFT window opens 9 ns after the last tone starts.
