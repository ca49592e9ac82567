# logic: the N = 12 and 14 cold starts ran at N = 16 and still passed

What failed: the first cut of the cocotb cold-start cases wrote CTRL.nsel on the first ref
edge after rst_n rose. The nine cold-start cases passed, but N = 12 and N = 14 picked the same
bands (6 at tt) and settled at the same times as N = 16 (2.126 us at tt for all three):
the nsel output never left 2 (run: `python3 -c "from tb.run import run_tests; ..."` on the
model's first Plant with its nominal first-cut sets).

Cause: the register block sits behind the two-flip-flop reset synchroniser
(mulvane_rstsync), so it is still held in reset on the first two ref edges after rst_n rises;
a write strobed on the first of them is lost. The case checked the phase error but not that
the divider ratio it asked for was the one the logic drove.

Fix: the bench waits two periods before the write, and each cold start asserts nsel at the
edge the dividers start. After it: N = 12 picks band 1, N = 14 band 4, N = 16 band 6 at tt,
with different settling times. The datasheet states the register block's first usable edge.
