# Mulvane

Mulvane is the transmit clock PLL of a forwarded-clock die-to-die link: a 4 GHz integer-N
supply-regulated ring PLL on a 250 MHz reference, N = 12, 14 or 16 (3.0 to 4.0 GHz), on ASAP7
low-threshold FinFET models at 0.7 V ±5 % and -40 to 125 °C, with a standby state that holds its
band and control voltage and relocks fast. The ring's delay cell is balanced against threshold
shift (the rise's sensitivity to |Vtp| against the fall's to Vtn), a technique from
radiation-hard SOS work; the ring is width-scaled four times for its phase noise and its band
bank is a seven-segment thermometer with even steps. Every analog block is a hand-written
transistor subcircuit in analog/; the control logic is synthesisable SystemVerilog in rtl/; an
edge-by-edge Python model (model/mulvane.py) takes its parameters from the block benches at each
corner, and a cocotb bench closes the logic's loops around it. The logic's layout (OpenROAD) is
not built yet (signoff/pending lists what is open).

```
            +--------+ up/dn +--------+ vctrl  +------+ vring  +-----------------+ p0..p3,n0..n3
 ref ------>|  PFD   |------>|   CP   |---+--->| REG  |------->| RING 4 x pseudo-|----+
 (250 MHz)  | 2 FF,  |       |steering|   |    | 5T OTA       | diff, 7-segment |    |
      +---->| AND rst|       | + UGB  |   |    | + PMOS pass  | band bank, en   |    |
      |     +--------+       +--------+  LPF: R + C1 series, C2 shunt,              |
      |      rstb  lup ldn  (late flags)       preset to vmid, R bypassed in preset  |
      |                                                          +-------+  outp/outn (20 fF)
      |                                                      +-->|  BUF  |--> to the link
      |  fb  +---------+  f/2  +-----------+   +-------+     |   |  en   |
      +------| DIV678  |<------|  DIV2     |<--|  BUF  |<----+   +-------+
             | TSPC /6,7,8     | TSPC /2   |   |  en   |
             +---------+       +-----------+   +-------+  async reset (div_run) on both dividers
   mulvane_ctrl (rtl/, clk = ref; fb counter in the fb domain): sequencer, band search,
   closed-loop trial, lock and loss-of-lock detector, standby and phase-aligned wake, registers
     -> band[2:0] nsel[1:0] reg_en ring_en buf_en cp_en preset div_run pfd_rstb    <- lup ldn fb
```

## Results

Figures per corner from the whole sign-off run of `.ci/run` in a fresh clone of commit 560b5ec
(empty HOME, CI=true, started 2026-12-21 02:33 UTC), each read from that run's bench logs
(build/signoff/mulvane/spec/BENCH/CORNER/command.log) as far as the run had reached when this
table was written; the run had not ended then, so signoff's own spec/table.md and its verdict
are not quoted here, and an empty cell is a figure that run had not yet printed. Where it matters
the text below gives the same figure from the bench's own `signoff sim` run. Every figure is
from the schematic (transistors, pre-layout) except the model's rows (relock, cold_start,
bandwidth, peaking, jitter: the edge-by-edge model fitted at that corner; jitter is an
estimate). Every row not met is on signoff/pending with its reason.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| range_low | at most 3 | 1.593 | 1.792 | 1.453 | GHz |
| range_high | at least 4 | 4.943 | 4.34 | 5.644 | GHz |
| band_overlap | at least 5 | 75.84 | 31.88 | 133.2 | % |
| balance | at most 2 | 2.434 | 3.078 | 2.182 | % |
| jitter | at most 4 | – | 3.03 | – | ps |
| power | at most 20 | 0.7536 | – | – | mW |
| relock | at most 300 | 84 | 100 |  | ns |
| cold_start | at most 5 | 2.554 | 2.854 |  | us |
| bandwidth | at least 6, at most 18 | 16.07 | 6.477 |  | MHz |
| peaking | at most 2 | 0.841 | 0.801 |  | dB |
| spur | at most -35 | -94.06 | -103.2 | -90.84 | dBc |
| lock_typical | at most 20 | 28.62 | – | – | ps |
| lock | at most 20 | 28.62 | 26.95 |  | ps |
| lock_count | at most 500 | -154.4 | 98.39 |  | ppm |
| model_agreement | at most 20 | 40.67 | 32.64 |  | % |
| logic_bench | at most 0 | 0 | – | – |  |
| logic_cases | at least 8 | 20 | – | – |  |
| logic_reset | at most 0 | 0 | – | – |  |
| slack_setup_slow | at least 0 |  | – | – | ns |
| slack_hold_slow | at least 0 |  | – | – | ns |
| slack_setup_fast | at least 0 |  | – | – | ns |
| slack_hold_fast | at least 0 |  | – | – | ns |
| flow_derate | at least 5 |  | – | – | % |
| flow_route | at most 0 |  | – | – |  |
| regulator_bandwidth | at least 90 | 320.5 | 134.1 | 645.3 | MHz |
| regulator_margin | at least 45 | 83.05 | 86.53 | 78.01 | deg |
| divider_headroom | at least 10 | 150 | 150 | 150 | % |
| buffer_swing | at least 90 | 100.8 | 99.85 | 100.7 | % |
| jitter_stretch (stretch) | at most 3 | – | 3.03 | – | ps |
| duty_low_stretch (stretch) | at least 47 | 50.04 | – | – | % |
| duty_high_stretch (stretch) | at most 53 | 53.19 | – | – | % |
| wake_unlatched | at most 0 |  |  |  |  |
| pfd_flags | at most 0 | 0 | 0 | 0 |  |
| divider_count | at most 0 | 0 | 0 | 0 |  |
| divider_first_edge_12 | at least -250, at most 250 | -96.34 | -83.26 | -106 | ps |
| divider_first_edge_14 | at least -250, at most 250 | -96.25 | -82.99 | -106 | ps |
| divider_first_edge_16 | at least -250, at most 250 | -96.22 | -82.84 | -106 | ps |
| wake_count | at most 0 |  |  |  |  |
| wake_release_margin | at least 25 |  |  |  | ps |
| wake_fb_offset_spread | at most 125 |  |  |  | ps |
| standby_current | at most 10 | 0.1183 | 3.864 |  | uA |
| standby_vctrl_leak | at least -2, at most 2 | 0.507 | 0.7631 |  | nA |
| startup_ring | at most 0 | 0 | 0 |  |  |
| startup_preset | at least -5, at most 5 | 0.001017 | -0.00213 |  | mV |
| preset_path | at most 1000 | 583.8 | 827.8 | 414 | Ohm |
| preset_settle | at most 900 | 372.5 | 608.8 | 218.9 | ns |
| preset_leak | at most 5 | 0.518 | 0.8182 | 0.6834 | nA |
| preset_droop | at most 0.5 | 0.05667 | 0.07275 | 0.09012 | mV |
| preset_bypass_open | at least 99, at most 101 | 100 | 100 | 100 | % |
| buffer_standby | at most 500 | 7.642 | 216.7 | 0.4557 | nA |
| buffer_parked | at most 10 | 0.001303 | 0.06432 | 4.969e-05 | mV |
| buffer_recover | at most 8 | 2.455 | 3.61 | 1.984 | ns |
| band_step | at most 8 | 7.185 | 7.762 | 6.565 | % |

Not yet in that table, from the benches' own runs (`signoff sim signoff/mulvane.toml BENCH
--corner C`, 2026-12-21): the transistor loop at slow 26.9 ps and fast 8.0 ps (lock), +98 and
+417 ppm, model_err_pct 32.6 % at slow (scratch runs of the loop bench's deck and comparison);
the model at fast: bandwidth 8.76 to 15.75 MHz, peaking 1.15 dB, cold start 2.078 µs, relock
80 ns; the preset bench: path 584 / 828 / 414 Ω, settle 373 / 609 / 219 ns, leakage 0.52 /
0.82 / 0.68 nA, droop 0.057 / 0.073 / 0.090 mV over 10 µs; start-up at slow: vctrl -0.002 mV
from vmid at the ring's release, ring started 3.15 ns after ring_en; wake at slow: first fb
edge -77.4 ps from ref k+1, release margin 59.8 ps, standby 3.86 µA, fb counts 16 in every
case; regulator at fast 645 MHz, 77.9°.

Met: range, overlap, band steps, jitter (3.03 ps at slow, estimate), power (0.75 mW), relock,
cold start, bandwidth (6.48 to 16.07 MHz), peaking, spur, the logic's bench, cases and reset
test, the regulator, divider and buffer rows, and the project's rows run so far. Not met: balance
(3.08 % at slow), wake_release_margin at tt (23.3 ps against 25 ps in that run's wake bench), lock_typical and lock at tt and slow (28.6 ps at tt: the start's frequency
offset drains through R·C1 past the run), model_agreement (40.7 % at tt), the flow's rows (not
built); not measured: the wake rows at fast (the bench stops at its standby operating point
there) and the model's rows at fast (its ring-start deck's operating point fails in the whole
run): signoff/pending. The start-up bench at fast, which the whole run above ran at a 2.5 ps step
and which stopped there before, met its rows at the 2 ps step of the final commit (vctrl 0.0017
mV from vmid, ring started 2.28 ns after ring_en; `signoff sim signoff/mulvane.toml startup
--corner fast`).


## Required tools

- `signoff`, the project's sign-off tool, on PATH (required): it runs every bench at the
  typical, slow and fast corners and holds each figure to the specification's locked rows
  (signoff/mulvane.limits.toml, included by signoff/mulvane.toml). Its last line is the verdict:
  only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on signoff/pending,
  and `SIGNOFF FAIL` that something failed that is not.
- ngspice 45 with the ASAP7 kit under $PDK_ROOT (BSIM-CMG through OSDI), Icarus Verilog 13 (the
  logic bench), Yosys (synthesis check of rtl/), Python 3.11 with the packages of
  requirements.txt (NumPy, pytest, cocotb, matplotlib), which both commands below install.

## Two commands

    make          # the whole transistor loop at tt: fits, the loop deck, the model's agreement
    make test     # the measurement, model, bench and logic tests (pytest); .ci/run calls it

Each installs requirements.txt first. `make` runs `signoff sim signoff/mulvane.toml loop
--corner tt` and exits non-zero when a row of that bench misses or gets no value; today it takes
about an hour (the loop deck needs a 2 ps largest step; doc/notes/loop-timestep.md) and exits
non-zero, since lock_typical and model_agreement are unmet at tt (signoff/pending). `make
signoff` runs every bench at every corner (what CI runs after the tests); `make sim BENCH=ring
CORNER=slow` runs one bench at one corner; `make logic` runs the logic bench.

## Where things are

analog/ (one block a file; mulvane_pll.sp wires them), rtl/ (the control logic, one module a
file), tb/ (its cocotb bench around the model and its reset test), benches/ (command benches
that signoff runs, and the plot generators; benches/behavioural/ holds the behavioural loop used
before the transistor blocks), model/ (the edge-by-edge model, the jitter estimate, measurement
code, loop arithmetic), tests/ (pytest; cases/ are inputs the project wrote, among them the
plant parameter sets of each corner; faults/ the planted slips), signoff/ (configuration,
locked limits, pending list), doc/ (datasheet.md, design_review.rst, architecture, model,
logic, jitter and loop documents, notes of each design failure, plots).
