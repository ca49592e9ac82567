# The model bench at the crossings cold_slow and rc_fast

Run once each on 7b6347d (2026-12-22), one core each: `signoff sim signoff/mulvane.toml model
--corner slow --at temp=-40 --out .../cold_slow` and `signoff sim signoff/mulvane.toml model
--corner fast --at rfac=1.2 --at cfac=1.2 --out .../rc_fast` (the crossings of
doc/notes/crossings.md; `make crossings` now runs the model bench with the block benches).

cold_slow (ss, 0.665 V, -40 C, R and C +20 %): cpu_s 749.8. vmid 0.3913 V; at N = 16 every band
counts under 64 at vmid (band 7: 54), so the search takes band 7 at every offset and the loop
locks above vmid, at 0.4378 V (0.4128 to 0.4628 V with the offsets), Kvco 10.59 GHz/V. Rows of
N = 16, all met: bandwidth 11.746 MHz (11.723 to 11.746), peaking 0.542 dB, cold start 3.202 us
(the RTL; band 7 after a trial that ended without lock, the loop kept closed until lock: the
model-alone cross-check now follows that rule, doc/notes/model-coldstart-sched-rule.md, 3.136
us), relock 88 ns, jitter 2.164 ps (stretch 3 ps met there). N = 14: bandwidth 18.520 MHz
(missed; band 7 at -25 mV and 0, 14.47 GHz/V), peaking 0.515 dB, cold start 2.722 us, relock
76 ns. N = 12: bandwidth 25.201 MHz (missed; band 7 at -25 mV, 17.78 GHz/V), peaking 1.232 dB,
cold start 2.834 us, relock 72 ns. The two misses are the same cause as at fast
(doc/notes/modes-bandwidth-fast.md).

rc_fast (ff, 0.735 V, -40 C, R and C +20 %): the bench stopped, "ring frequency does not rise
with v_ctrl", so no row has a figure there. Band 7's decks (10 counted cycles, 5 ps step) read
3.9908 / 3.9975 / 3.9517 / 3.8603 GHz at 0.4744 / 0.4994 / 0.5244 / 0.5494 V: the top band
flattens and turns down just under N = 16's 4.0 GHz, so the loop at N = 16 has no lock point
there; the curve's fit for 4.0 GHz then finds two points that fall, and the bench fails, as a
check that can't run must. The ring bench's range_high at rc_fast was 4.001 GHz (met, with no
margin; doc/notes/crossings.md); these shorter decks read 3.9975 GHz at 0.50 V. The RTL was not run there;
by the sequencer's rule (rtl/mulvane_seq.sv) a persistent lup in band 7 sets cal_fail. N = 14 and 12 (3.5 and 3.0 GHz) are inside
the bank there but were not reached, since the bench fits N = 16 first.

What it asks for: the top band's reach at rc_fast is now a loop failure, not a margin (the
pending crossings row); the mend is the one doc/notes/crossings.md names (a lower fixed band
capacitance with the segments solved again: 4.079 GHz at Cf 0.70 fF in its scratch decks),
which lifts band 0 at fast too and so moves N = 12's lock at fast further below vmid.
