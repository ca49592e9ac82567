# divider bench as a plain deck: same figures at tt, stops at fast (open)

What was converted: the divider bench (benches/divider.py, two ngspice runs written by Python)
into one plain ngspice deck, benches/divider.sp, with a short post script,
benches/divider_post.py.

- The deck holds two circuits, chosen by `.if` on a parameter `part`: 1, bias + regulator + ring
  + both buffers at the top band with vctrl at vdd - 0.12 V (the ring-top deck of the script);
  2, the three divider chains. The control block runs part 1 (5 ps step, reltol 1e-4), measures
  f_ring_top, sets `alterparam ftop` and `part = 2`, `reset` (which reads the deck again) and
  runs the chains (2.5 ps step, rshunt 1e10), as the script did.
- The chains' clock, a PWL of about 1000 points in the script, is eight PULSE sources in series,
  one for each segment (4 GHz, then 0.9 to 2.5 times f_ring_top), each with its number of
  cycles (the eighth PULSE field); the complement is vdd less it (an E source).
- `meas` in the control block gives f_ring_top_ghz, first_fb_delay, first_fb_excess, div_delay,
  fb_duty (a loop over the fb cycles that end by 17.1 ns), release_phase, sample_margin, run_lag,
  run_margin and idiv_ua. The post script gives what needs whole edge lists: count_errors,
  f_div_max_ghz and headroom_pct (the script's own check_chain on the deck's chains.dat), and
  cpu_s (ngspice's analysis time of both runs plus its own CPU).
- First tries that failed: both circuits in one netlist with the idle part held found no
  operating point at reltol 1e-4 (gmin and source stepping failed); with the idle part's
  supplies at 0 V it ran, but f_ring_top came out 4.96135 GHz against the script's 4.9590 on
  the same cells (the idle chains' clock sources, at 0 V, still put their edges into the ring
  run as breakpoints: the likely cause, not separated), and the idle devices cost CPU. `.if` on `part` leaves each run
  with its own circuit only.

Figures, tt (`signoff sim signoff/mulvane.toml divider --corner tt`, 2026-12-21; the script with
`command`, the deck with `deck` and `post` in the bench's entry; both on the buffer with a
3-fin cross-coupled pair, a step of the buffer work, doc/notes/buf-duty-centre.md):

| figure | script | deck |
|---|---|---|
| f_ring_top_ghz | 4.9615 | 4.96153 |
| first_fb_delay_n12/14/16_ps | 2967.97 / 3468.08 / 3968.12 | 2967.968 / 3468.081 / 3968.124 |
| first_fb_excess_n12/14/16_ps | -32.03 / -31.92 / -31.88 | -32.032 / -31.919 / -31.876 |
| div_delay_n12/14/16_ps | 27.07 / 27.08 / 27.06 | 27.066 / 27.082 / 27.062 |
| fb_duty_n12/14/16_pct | 50.20 / 43.03 / 50.15 | 50.201 / 43.028 / 50.149 |
| release_phase_ps | 189.02 | 189.019 |
| sample_margin_ps | 69.47 | 69.470 |
| run_lag_ps | 23.95 | 23.954 |
| run_margin_ps | 95.59 | 95.595 |
| count_errors | 0 | 0 |
| idiv_ua | 11.42 | 11.416 |
| f_div_max_ghz | 12.4038 | 12.4038 |
| headroom_pct | 150.00 | 150.00 |
| cpu_s | 342.9 | 402.2 |

Every figure agrees to the script's printed digits (differences 0.005 ps or less); the chains
ran 20501 time points against the script's 20498. The CPU difference of this pair is the shared
machine's: on the final buffer (1-fin pair, the same two commands at tt, 2026-12-21) the deck
took 311.5 s and the script 310.9 s, and again every figure agreed within 0.005 (f_ring_top_ghz
4.9596 both, first_fb_excess_n12/14/16 -33.390 / -33.262 / -33.200 against -33.39 / -33.26 /
-33.20 ps, run_margin 96.588 against 96.59 ps, div_delay 26.897 / 26.947 / 26.957 against
26.90 / 26.95 / 26.96 ps, count_errors 0, f_div_max_ghz 12.3990, headroom_pct 150.00 both).

Slow (`... divider --corner slow`, same buffer, deck): f_ring_top_ghz 4.35533, first_fb_excess
-18.344 / -18.062 / -17.895 ps, div_delay 34.606 / 34.689 / 34.701 ps, run_margin_ps 80.416,
sample_margin_ps 81.176, run_lag_ps 32.479, count_errors 0, f_div_max_ghz 10.8883,
headroom_pct 150.00, idiv_ua 11.229, cpu_s 430.4. The script was not run at slow on this buffer.

Fast (`... divider --corner fast`, deck, the final 1-fin-pair buffer): part 1 ran
(f_ring_top_ghz 5.49092); the chains stopped at 0.699 ns, "Timestep too small ... trouble with
node ckp_b" (the clock driver's first inverter), at the 2.5 ps step. The script's chain deck at
fast with the same cells stops at the same time point (a scratch run of its chains.sp); the
script then runs the chains again at 1.25 ps (doc/notes/div-timestep.md); so it did in
`signoff sim signoff/mulvane.toml divider --corner fast` on the final buffer (its 2.5 ps chains
stopped at 0.699 ns too): f_ring_top_ghz 5.4905, first_fb_excess -43.08 / -43.03 / -43.02 ps,
run_margin_ps 106.41, count_errors 0, f_div_max_ghz 13.726, headroom_pct 150, cpu_s 538.1. The
deck can't: its log would hold the stop, and signoff voids such a run.

The deck with the chains at 1.25 ps at every corner (scratch run of the tt deck above, step
changed only): the delays move by -0.43 to -0.56 ps (div_delay_n12 26.578 against 27.066 ps,
first_fb_excess_n12 -32.592 against -32.032 ps), release_phase -0.11 ps, run_lag -0.17 ps,
run_margin +0.01 ps, duties by 0.005 %; the chains' analysis time 491 s against 375 s.

Status: the signed-off divider bench stays the script (signoff/mulvane.toml keeps its
`command`; the deck's entry is a comment there). The deck is kept beside it as the bench's
plain reading, run at tt and slow only; it is not a row or part of the specification, so it has
no entry on the pending list. What would let it replace the script: the chains at 1.25 ps at
every corner (figures move by up to 0.56 ps, about +30 % CPU at tt), or the fast stop at 2.5 ps
mended.
