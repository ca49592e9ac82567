# Mulvane dividers: div2 and div678 (datasheet section)

Schematic figures (transistors, ASAP7 LVT, estimated wire loads of {cwire} on every local net),
from the divider bench: `cd /work/main && signoff sim signoff/mulvane.toml divider --corner C`
(C = tt, slow, fast), which runs `benches/divider.py`. Nothing is drawn.

## div2 (analog/div2.sp): TSPC divide-by-2, asynchronous reset

Ports: `vdd vss clk rstb q qb`. clk from the divider's buffer (outp, 0..vdd); rstb = div_run
(0 holds); q = clk/2 into div678; qb its complement (wire load only in the top).

One Yuan-Svensson TSPC flip-flop (9 devices) whose inverting output s is its own D, plus the
reset (rst inverter, Prx, Nrx, Pry, Nrs) and two output inverters: 19 devices, 34 fins, L = 21 nm.
Clocked path 2 fins (stage-1 PMOS stack 3 fins), reset and static devices 1 fin, q driver 3P/2N.

Reset state (static, holds with the clock stopped): x = 0, y = 1, s = 0, q = 1. Whatever the
clock level at release, nothing moves until the next rising clk edge (edge 1), which lowers q;
q's k-th rising edge comes on clk edge 2k.

## div678 (analog/div678.sp): TSPC ÷6/7/8, asynchronous reset

Ports: `vdd vss clk rstb nsel1 nsel0 fb`. clk = div2's q; nsel = 00/01/10 → ÷6/7/8 (11 → ÷8);
fb to the detector.

Four-stage Johnson counter of TSPC flip-flops q0 → q1 → q2 → q3 with one AOI22 as feedback,
d0 = !(q2·a + q3·b), a = !nsel1, b = nsel1 + nsel0; fb = !s0 (= q0) from its own inverter.
72 devices, 113 fins, L = 21 nm. Reset state q0..q3 = 1000 (the state just after fb rose), so
with div2's reset the first fb rise comes on ring edge N = 2M (M = 6, 7, 8), and every N ring
edges after it. fb duty: 3/6, 3/7, 4/8.

The three-stage ring of ÷6 has an unused pair of states (010/101, a ÷2 loop) that only a
disturbance can reach; every release of div_run resets the counter out of it.

## Figures

Release phase: the bench's rstb reaches the pins about half an input period before a clock
edge. In the loop the ring runs freely against the reference, so the release phase φ is
anywhere in (0, T]; the first fb rise then comes at N·T + (φ − T) + div_delay after the
release: its excess lies between div_delay − T and div_delay.

| figure (divider bench) | tt | slow | fast |
|---|---|---|---|
| f_ring_top_ghz (band 7, vctrl = vdd − 0.12 V) | 5.1766 | 4.6735 | 5.5809 |
| f_div_max_ghz (highest step that divides right, all N) | 12.942 | 11.684 | 13.952 |
| headroom_pct (row divider_headroom ≥ 10) | 150.00 | 150.00 | 150.00 |
| count_errors (4 GHz, 3 count cycles of N = 16, all N) | 0 | 0 | 0 |
| first_fb_delay_n12/14/16_ps | 2902.1 / 3402.3 / 3902.3 | 2914.8 / 3415.0 / 3915.1 | 2892.8 / 3392.9 / 3892.9 |
| first_fb_excess_n12/14/16_ps | −97.86 / −97.72 / −97.66 | −85.24 / −85.02 / −84.91 | −107.15 / −107.11 / −107.10 |
| release_phase_ps | 123.96 | 128.00 | 120.98 |
| div_delay_n12/14/16_ps (N-th clock edge at div2's pin to fb) | 26.93 / 27.00 / 27.02 | 34.58 / 34.64 / 34.62 | 21.28 / 21.31 / 21.32 |
| fb_duty_n12/14/16_pct | 50.20 / 43.03 / 50.15 | 50.29 / 43.10 / 50.21 | 50.14 / 42.98 / 50.10 |
| idiv_ua (div2 + div678, 4 GHz in, N = 16) | 9.14 | 9.17 | 10.24 |

The frequency steps are 0.9, 1.0, 1.1, 1.25, 1.5, 2.0 and 2.5 times the ring's top, 24 input
periods each. At every corner all steps divided right, so f_div_max is the last step and the
headroom figure is a lower bound set by the step list (2.5 × top), not by the dividers.

Bench conditions: the buffers' inputs are a complementary clock pair through kit INVx2 cells on
a supply at vdd − 0.12 V (the ring's swing at its top); fb drives 2 + 3 fins of gate (the
detector's clocked pair); trap, 2.5 ps largest step (1.25 ps on a numerical stop, see
notes/div-timestep.md); `rshunt = 1e10` (notes/div-op-floating-nodes.md).

Run time of the bench (wall, one core): tt 4.7 min, slow 6.4 min, fast 13 min (its 2.5 ps run
stopped at 28.1 ns and the 1.25 ps run went to its end).

Rerun at tt after the even band bank came in (the ring as of the buffer-enable revision,
before the ring's width scaling; `signoff sim signoff/mulvane.toml divider --corner tt`, 304 s
of CPU, printed as cpu_s): f_ring_top_ghz 5.038 (was 5.1766: the top band moved with the band
bank), headroom_pct 150.00, count_errors 0, first_fb_excess_n12/14/16_ps −96.36 / −96.24 /
−96.19, release_phase_ps 125.00, div_delay_n12/14/16_ps 26.79 / 26.83 / 26.83,
fb_duty_n12/14/16_pct 50.20 / 43.02 / 50.15, idiv_ua 9.13. The dividers themselves did not
change; the slow and fast columns above and every column with the width-scaled ring are still
to be rerun.

Not yet measured: the dividers' noise (their share of the jitter budget, 0.8 ps with the PFD)
and the figures with doubled wire loads.
