# Model bench: the model-alone cold start stopped at cold_slow where the logic locks

Seen: the model bench at the crossing cold_slow (`signoff sim signoff/mulvane.toml model
--corner slow --at temp=-40` on 2cd21ec, 2026-12-22) exited 1 with "cold start under the fixed
timing: cold start: no lock after the trial (band 7)", so none of its rows got a value, while the
logic's RTL around the same model locked at N = 16 in 3.202 us (coldstart_us in the same log).
At cold_slow every band counts under 64 at vmid at N = 16 (band 7: 54), so the loop locks above
vmid (0.438 V against 0.391) and the first 256-period trial ends without 64 clean periods.

Cause: coldstart_sched, the model-alone cross-check of the RTL's cold start, had two rules of an
earlier logic. At a trial's end without lock it stopped unless a flag was persistent, where the
sequencer (rtl/mulvane_seq.sv) keeps the loop closed (TRACK) and declares lock when the detector
sees 64 clean periods; and it picked the tried band whose count was nearest 64, where the
search now picks the slowest tried band counting 64 or more, else the fastest (design review
R21). At cold_slow N = 12 the old rule picked band 5 (count 63) where the logic picks band 6
(68).

Fix (benches/model.py): the trial's end follows the sequencer (persistent flag at an end band
that rails: cal_fail, a ModelError; persistent flag elsewhere: step the band, at most two
retries; else stay closed and go on), and the pick is search_pick(), the logic's rule, with a
test in both orders (tests/test_model_bench.py). On the parameter sets of that run and of the
tt, slow and fast runs the cross-check now gives the RTL's band at every N; at cold_slow N = 16
3.136 us in band 7 (RTL 3.202 us). The rerun of the bench at cold_slow is in the datasheet,
"Modes at N = 12 and 14".
