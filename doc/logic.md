# Mulvane control logic (rtl/mulvane_ctrl.sv)

Synthesisable SystemVerilog, one module a file, clocked by the reference (clk = ref,
250 MHz, 4 ns), asynchronous active-low reset. Every output comes from a flip-flop and is 0 or 1
while the reset is held. Figures here are from runs named beside them; the logic's own numbers
(edges, counts) are its design values, checked by the cases listed at the end.

## Modules

| module | what it holds |
|---|---|
| mulvane_ctrl | top: wiring only |
| mulvane_rstsync | rst_n asserts every flip-flop at once and leaves through two ref flip-flops |
| mulvane_regs | CTRL, BAND, STATUS, KVCO; write strobe, registered read port |
| mulvane_seq | the sequencer (states below) and every output to the analog blocks |
| mulvane_search | binary search on the sign of count - 64 (bands 4, -+2, -+1, and 0 after 4, 2, 1 all at or above 64), and the pick |
| mulvane_fbcnt | fb edge counter in the fb domain (Gray code) and its two-flip-flop crossing |
| mulvane_sync | two flip-flops per bit for the late flags lup and ldn |
| mulvane_lockdet | 64 clean periods (lock), 4 flagged in 16 (loss), flag counts for the trial |

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | ref, 250 MHz |
| rst_n | in | asynchronous reset, active low |
| fb | in | divider output (fb domain) |
| lup, ldn | in | the PFD's late flags (lup moves tw after ref, ldn tw after fb: asynchronous to ref) |
| wr, addr[1:0], wdata[7:0] | in | register write (taken on the ref edge with wr high) |
| rdata[7:0] | out | register read, one period after addr |
| band[2:0], nsel[1:0] | out | ring band; divider ratio (0, 1, 2 for N = 12, 14, 16) |
| reg_en, ring_en, buf_en, cp_en, preset, div_run, pfd_rstb | out | enables of the analog blocks |
| locked, cal_fail, ring_dead, parked, lol | out | status (also in STATUS) |

## Registers (clk = ref)

The register map (CTRL, BAND, STATUS, KVCO, with their bits and reset values) is in the
datasheet, section "Register map".

The register block is usable from the third ref edge after rst_n rises (the reset
synchroniser holds it for two). Band override: the search makes one window at the BAND value
(for KVCO and the stopped-ring check) and takes it; the closed-loop trial never steps it and
never sets cal_fail (a trial that ends without lock leaves the loop closed, in TRACK). Open loop: after the search the loop stays
open at vmid (preset held, pump off, dividers running). enable = 0 turns every output off at
once, from any state; enable = 1 starts a cold start.

## States (mulvane_seq)

| state | outputs held | leaves to |
|---|---|---|
| OFF | all off (reset values) | PRESET when enabled (edge 0) |
| PRESET | reg_en, preset, band 4 | RING after 256 periods |
| RING | + ring_en, buf_en | COUNT after 4 periods (div_run) |
| COUNT | + div_run; pfd_rstb = cp_en = 0 | next trial; RHOLD on an empty window (first time), DEAD (second); CL_ARM with the pick; OPEN (open loop) |
| RHOLD | ring_en = buf_en = div_run = 0 | RING after 4 periods |
| CL_ARM | preset = 0, pfd_rstb = 1 | CL two periods later (cp_en) |
| CL | loop closed, the 256-period trial | LOCKED; CL_PRE (retry, band stepped); FAIL; TRACK |
| CL_PRE | loop open, preset = 1 for 64 periods | CL_ARM |
| LOCKED | loop closed, locked = 1 | CL_PRE on loss of lock (lol); STBY |
| TRACK | loop closed, lock not yet declared | LOCKED when the detector sees lock; STBY |
| STBY | the standby order, 4 edges | PARKED |
| PARKED | everything off, band and vctrl held (preset 0), parked = 1 | WAKE when standby is cleared |
| WAKE | the wake order, 14 edges | WTRACK |
| WTRACK | loop closed, flags ignored until lock | LOCKED; CL_PRE after 1024 periods without lock (lol) |
| FAIL | cal_fail, preset = 1, pump and detector off, ring running in the end band | held until enable is cleared |
| DEAD | ring_dead, ring and dividers off | held until enable is cleared |
| OPEN | preset held, dividers running, loop open | held until enable is cleared |

Every state either counts to a fixed bound or waits for a register bit: there is no wait on
the analog side without a bound, so the sequencer cannot hang.

## Timing as built

Edge numbers are rising ref edges at which the flip-flops change. e0 is the first edge after
the reset synchroniser lets go: the third rising edge after rst_n rises.

| event | edge |
|---|---|
| reg_en = 1, preset = 1, band = 4 (band override: BAND) | e0 |
| ring_en = buf_en = 1 | e0 + 256 (PRESET_WAIT) |
| div_run = 1; trial 1 starts (band 4) | e0 + 260 |
| trial starting at edge b: window samples | b + 6 and b + 70: fb edges between b + 4 and b + 68 (SETTLE = 4, W = 64; the count reaches the ref domain two periods late) |
| trial decisions | e0 + 330, + 400, + 470, and + 540 when the fourth trial (band 0) is made; the next band is set on the decision edge |
| empty window at d | ring_en = buf_en = div_run = 0 at d; ring_en = buf_en = 1 at d + 4; div_run = 1 at d + 8; the same trial again; a second empty window sets ring_dead |
| closed-loop trial, k = the last decision edge (e0 + 470; e0 + 540 after four trials) | band = pick, preset = 0, pfd_rstb = 1 at k; cp_en = 1 at k + 2 |
| lock | 64 consecutive counted periods with neither flag (flags through two flip-flops); locked set two edges after the 64th |
| trial end, at k + 2 + 256 without lock | a flag in 16 or more of the last 32 counted periods persists (if both, the more frequent; even, lup): lup steps the band up, ldn down, on that edge; preset for 64 periods; the trial again (at most 2 retries). A persistent flag at band 7 (lup) or 0 (ldn) sets cal_fail. No persistent flag, or retries used up in a middle band: TRACK |
| loss of lock (LOCKED) | 4 or more flagged of the last 16 counted periods; lol = 1, loop opened, preset 64 periods, the closed-loop trial again |
| standby, bit seen at edge s | cp_en = 0 at s; div_run = pfd_rstb = 0 at s + 1; ring_en = buf_en = 0 at s + 2; reg_en = 0 and parked at s + 3 |
| wake, bit seen at edge w | reg_en = 1 at w; ring_en = buf_en = 1 at w + 8 (VRING_WAIT); div_run = pfd_rstb = 1 at w + 12 (k); cp_en = 1 at w + 14 (k + 2) |
| after a wake | flags ignored until lock is declared; 1024 periods from cp_en without lock: lol, then the relock of "loss of lock" |

A register write strobed on edge j is in the register after edge j; the sequencer acts on it
at edge j + 1 (that is s or w above).

Where this differs from the logic's timing in the common interface, and why:
- e0 is two edges after the reset release, for the reset synchroniser (a product reset must
  leave on a clock edge; every later edge counts from e0 as written there).
- A trial lasts 70 periods, not 68: the window is where the timing puts it (b + 4 to b + 68),
  and the decision waits the two periods of the fb count's crossing.
- The closed-loop trial starts on the search's last decision edge, with the pick set on the
  same edge (the timing gives no separate band-settle wait there). Its 256 periods are counted
  from cp_en.
- The timing does not say what follows a trial that ends with no persistent flag, or with
  retries used up in a middle band: the loop stays closed (TRACK) and lock is declared when it
  comes; cal_fail stays for an end band that still rails.
- Standby is taken in the closed-loop states only (CL, LOCKED, TRACK, WTRACK). A request made
  during the preset or the search waits until the loop has closed, so the band held over
  standby is always a searched one.
- The wake's 1024-period time-out counts from cp_en (w + 14).
- Loss of lock while locked presets vctrl for 64 periods and reruns the closed-loop trial
  (design review R8: preset to vmid before relocking).

## The band search (mulvane_search)

Each trial counts the fb edges of one 64-period window at the trial's band with vctrl preset
to vmid; 64 edges is fb = ref. Band 4 first; a count below 64 (the ring slow) sends the next
trial up a band step, 64 or more down: 4 -+ 2, then -+ 1. That reaches bands 1, 3, 5 and 7 in
three trials. Band 0 is reached only from band 1 counting 64 or more as the third trial, which
needs 4 and 2 to have counted 64 or more too: every tried band then runs at or above the
target at vmid, and the fourth trial, band 0, asks whether the slowest band does as well.
Every other path ends after three trials; the band override makes one. The pick is the slowest
tried band that counted 64 or more (the loop then locks at or below vmid), else the fastest
tried band; the fourth trial is judged by that same rule, so band 0 is the pick when it counts
64 or more and band 1 stays the pick when it does not. Without the fourth trial, a ring whose
band 0 also reaches the target at vmid locked on band 1, up to a band step (6 to 8 % in
frequency on the Plant's corner sets) faster than needed at vmid, so well below vmid: the
window-margin row (lock at least 20 mV inside 0.30 to 0.50 V while the die ramps with the band
held) pays for that distance.

Time: a trial is 70 periods (SETTLE 4, the window 64, the count's crossing 2), and the next
trial's band is set on the decision edge, so the fourth trial adds exactly 70 periods, 280 ns:
the loop closes at e0 + 540 (2.16 us after e0) instead of e0 + 470 (1.88 us). That is the
growth of the worst cold start on the fixed timing, and it falls only on the four-trial path
(the stopped-ring retry, 8 + 70 periods, comes on top of either, as before). On the Plant
(results below) the three corner cases on that path settled 0.23 to 0.39 us later than with
three trials (tt N = 12 2.422 -> 2.814 us on band 1 both times; fast N = 12 2.486 -> 2.714 us,
band 1 -> 0; fast N = 14 2.282 -> 2.578 us, band 1 both times); the worst of the nine cold
starts, slow N = 12 with three trials, stays 2.986 us against the 5 us row.

## The fb count across clock domains (mulvane_fbcnt)

An 8-bit counter in the fb domain advances on every fb rising edge and is held as a Gray code
in flip-flops; the ref domain samples it through two flip-flops and converts it back to
binary. One Gray bit changes per fb edge, so a sample caught during a change resolves to the
old or the new count, never a mixture, and the second flip-flop gives the first a whole ref
period to settle. This holds at fb near ref (250 MHz) and up to the fastest fb, 465 MHz (the
ring's top, 5.58 GHz at fast in the divider bench's headroom run as the review table gives it
under R8, at N = 12): it needs only the fb period (2.15 ns or more) to exceed the skew between
the Gray bits plus the sampling window (tens of ps). A window is the difference of two samples
modulo 256; 64 ref periods see at most about 119 fb edges. The flags lup and ldn are
independent bits, each through two ref flip-flops (ldn moves tw after fb, at any phase of ref).

## Synthesis

`yosys -p "read_slang rtl/*.sv; synth -top mulvane_ctrl; check -assert; stat"` (Yosys 0.69,
generic cells, the tree with the fourth trial): 889 cells, of which 159 flip-flops with
asynchronous reset (153 reset to 0, 6 to 1), no latch (900 cells and the same 159 flip-flops
before it: the search's idx already had two bits); slang reports 0 errors and 0 warnings and
Yosys's check finds 0 problems. ABC prints its usual note "the network is combinational" while it maps the logic between
the flip-flops. `iverilog -g2012 -Wall` on rtl/ prints nothing. The OpenROAD flow is not run
here.

## Benches

The logic bench (`signoff sim signoff/mulvane.toml logic`, no corners) runs the cocotb cases
of tb/test_ctrl.py in Icarus 13 with cocotb 2.1.0, closed around model/mulvane.py's Plant, and
the reset test tb/reset_tb.sv. Each reference period the bench reads the logic's outputs just
after the ref edge, calls Plant.cycle, drives lup/ldn for the next edge and fb's rising edges at
the returned times (1 ps resolution). Cold start and relock end on the Plant's phase error
staying within 20 ps for 256 periods (1.024 us), never on the locked flag.

| case | what it checks |
|---|---|
| coldstart_n{12,14,16}_{slow,tt,fast} (9) | within 20 ps and staying, within 5 us of the reset; nsel as asked; cold-start edges (e0, +256, +260, the search's 210 periods, 280 with the fourth trial, cp_en two after pfd_rstb); preset held and loop open during the search; trials 4, 4 +- 2, +- 1 (and 0 after 4, 2, 1) and the pick recomputed from the fb edges the Plant gave in each window |
| coldstart_n12_band0_fast / _band0_slow | as a cold start, at N = 12 on the tt set with its ring table scaled (tb/plant_sets.py band0_fast, band0_slow) so that bands 4, 2 and 1 all count 64 or more at vmid, and band 0 half a band step above the target / the target halfway between bands 0 and 1: four trials, pick 0 / 1, the search 280 periods; the trials and pick equal the model's band_search_pick on the Plant's frequencies, each window count its floor count or one more |
| standby_and_relock | standby edges s..s+3, parked state, band held; 10 us of standby; wake edges w, w+8, w+12, w+14; relock within 300 ns of w |
| relock_over_ring_period | as standby_and_relock at tt, with the ring's start delay moved over one ring period (250 ps, eight steps): each relock within 300 ns of w |
| loss_of_lock_fb_lagging / _fb_leading | vctrl kicked -80 / +80 mV in lock (Plant.kick_vctrl): lol within 64 periods, mostly lup / ldn, loop opened and preset; relock afterwards |
| search_unreachable | every band too slow (the slow set, ring frequencies x 0.5): cal_fail within 1500 periods, band 7, preset held, pump off, no hang |
| ring_never_starts | the Plant's ring never starts (its stop level above the supply): ring held 4 periods, released, div_run 4 later, ring_dead on the second empty window, no hang |
| wake_flags_ignored | lup held high from the wake: no loss before lock, lol exactly at w + 14 + 1024 |
| registers | reset values, write and read back, nsel clamp, enable = 0, band override with open loop, STATUS, KVCO against the ring's frequency |
| search_picks_slowest_at_target | a directed source of exact counts per band (63, 70, 62 at bands 4, 6, 5): tried 4, 6, 5, pick 6 (the only tried band at or above 64, though band 4's 63 is nearer), KVCO 62 |
| search_count_64_goes_lower | counts 64, 60, 62 at bands 4, 2, 3: 64 goes lower, pick 4 (the only tried band at or above 64), KVCO 62 |
| search_band0_fast | counts 72, 68, 66 at bands 4, 2, 1, then 65 at band 0: four trials, pick 0, KVCO 65, the search 280 periods |
| search_band0_slow | counts 72, 68, 66, then 63 at band 0: four trials, pick 1 (band 0's 63 is nearer but below 64), KVCO 63 |
| search_band1_slow_three_trials | counts 72, 68, then 63 at band 1: three trials (band 0 not tried), pick 2, KVCO 63, the search 210 periods |
| band_override_never_stepped | band override 3 on the too-slow set: the trial rails (lup) but the band stays 3, no cal_fail, the loop stays closed |

Each directed case (a source of exact counts per band) also checks the logic's trials and pick
against the model's band_search_pick on frequencies that give those counts, and the search's
length against 70 periods a trial.

tb/run.py's run_cases(params_json_path, cases, workdir) gives the model bench coldstart_us and
relock_ns at N = 16 on its parameter set (relock worst over Plant seeds 0 to 8, the ring start
delay within the set's spread); tb/test_model.py holds those two cases.

Results (`signoff sim signoff/mulvane.toml logic --corner tt`, the tree that adds the fourth
trial; tests/cases/ holds the model bench's run sets, `signoff sim signoff/mulvane.toml model`
at commit 7d49b64): 25 cases, 0 failures, reset_unknown_bits = 0, cpu_s = 12.8. Figures of
that run (from its cocotb log), with the model's band_search_pick on the same Plant:

| corner | N | search counts (band 4, then the others) | pick = final band | model's trials, pick | within 20 ps from (us) |
|---|---|---|---|---|---|
| slow | 12 | 67 58 63 | 4 | 4 2 3, 4 | 2.986 |
| slow | 14 | 58 67 62 | 6 | 4 6 5, 6 | 2.934 |
| slow | 16 | 50 58 63 | 7 | 4 6 7, 7 | 2.854 |
| tt | 12 | 77 67 64 59 (4, 2, 1, 0) | 1 | 4 2 1, 2 | 2.814 |
| tt | 14 | 66 58 62 | 4 | 4 2 3, 4 | 2.534 |
| tt | 16 | 58 66 61 | 6 | 4 6 5, 6 | 2.410 |
| fast | 12 | 94 83 78 74 (4, 2, 1, 0) | 0 | 4 2 1 0, 0 | 2.714 |
| fast | 14 | 81 71 67 63 (4, 2, 1, 0) | 1 | 4 2 1 0, 1 | 2.578 |
| fast | 16 | 70 62 66 | 3 | 4 2 3, 3 | 2.118 |
| tt, band0_fast | 12 | 86 75 71 66 | 0 | 4 2 1 0, 0 | 2.726 |
| tt, band0_slow | 12 | 80 71 66 62 | 1 | 4 2 1 0, 1 | 2.718 |

The same run with three trials (this tree before the fourth trial, through tb.run.run_tests):
20 cases passed, and the cold starts that now take four trials settled at 2.422 (tt N = 12,
band 1), 2.486 (fast N = 12, band 1) and 2.282 us (fast N = 14, band 1); the others are
unchanged.

A window of 64 ref periods holds floor(64 f_fb / f_ref) or one more fb edge, as the fb phase
falls; the model's band_search_pick takes the floor. In the nine corner cases the logic's count
was one higher in 18 of the 29 trials made on the same band and equal in 11, never lower. At tt
N = 12 that turned the third trial: band 1 counted 64 in the logic (63 in the model), so the
logic went on to band 0 (59) and picked band 1, where the model's three trials pick band 2. The
helper can differ from the logic by a band where a band sits within one edge of the target,
so the model's band choice should allow for the window's extra edge; the planted cases keep
every count at least one edge clear of 64 and agree.

Relock at tt 88 ns from w (droop 0.050 mV over 10 us); over a ring period of start delays
56 to 88 ns (88, 88, 88, 64, 56, 76, 80, 84 ns at +0 to +219 ps); loss of lock 9 (lagging) and
8 (leading) periods after the kick; cal_fail 730 periods after the reset release (2.92 us).

![Cold start at slow, N = 16](plots/logic_coldstart_slow.png)

The plot (generated by `python3 -m tb.plot_coldstart slow`, which runs the case
coldstart_n16_slow on the same Plant and sets) shows the search (bands 4, 6, 5, pick 6), the
loop closing at 1.89 us and the phase error inside 20 ps from 2.58 us. The lock detector
declares lock earlier (2.354 us), while the error is still some tens of ps: its flags
only see errors wider than tw (150 ps at tt), which is why the figures end on the phase error.

The reset test asserts rst_n from power-up (every flip-flop unknown) with no clock and checks
every output bit (rdata included, 32 bits) 1 ns into the reset, after the first edge in reset,
and after the first and fourth edges after the release: 0 unknown bits.

## Fault

tests/faults/logic_lol_one_flag.patch (fault_logic): the loss-of-lock window shifts in lup
alone, so a run of ldn (fb leading) never declares loss of lock. On a patched copy of 125a022
(`git archive`, `patch -p1`, then the bench's command with SIGNOFF_DIR in the copy) the logic
bench gave 20 cases, 1 failure (loss_of_lock_fb_leading: "kick +80 mV: no loss of lock in 64
periods (lup 0, ldn 64)"); the clean copy gave 0.

A second slip was tried on a scratch copy and not kept as a fault: the search's sign swapped
(count < 64 going to a lower band). tb.run.run_tests on that copy failed 12 of 19 cases (all
nine cold starts, search_unreachable and both directed search cases).
