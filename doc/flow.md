# Logic layout (flow/)

The control logic (rtl/, top mulvane_ctrl, clocked by the 250 MHz reference) goes through the
kit's stock OpenROAD-flow-scripts, platform asap7, on the kit's low-threshold cells (LVT), and
the routed layout is timed at the slow and fast library corners. One command bench, `flow`
(`make flow`, i.e. `signoff sim signoff/mulvane.toml flow`), runs it all.

## Files

| file | what |
|---|---|
| flow/config.mk | ORFS design configuration: platform, sources (yosys's built-in slang frontend, `SYNTH_HDL_FRONTEND = slang`), floorplan, corners, post-tree repair |
| flow/constraint.sdc | the clocks ref and fb, ports, the 5 % derate, the crossings (ps and fF) |
| flow/post_cts.tcl | after the clock tree: the SDC again with the tree built, timing repair, detailed placement |
| flow/sta.tcl | sign-off timing of the routed layout at one corner |
| flow/run.py | the bench: copies flow/ and rtl/ to `$SIGNOFF_DIR/flow` (or build/flow), runs ORFS's make, times each corner, reads the reports, prints the figures |
| flow/plot_layout.py | generates doc/plots/flow_routed.png from the final GDS (KLayout) |

## How it is built

- Synthesis against the slow Liberty (`CORNER = WC`). The flow loads both corners
  (`CORNERS = slow fast`, `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)`) so that its repairs
  see the slow corner's setup and the fast corner's hold at once.
- The stock repair after the clock tree is skipped (`SKIP_CTS_REPAIR_TIMING = 1`); flow/post_cts.tcl
  sets `::clock_tree_built 1`, sources the SDC again (its path passed as `MULVANE_SDC`, since the
  flow's `SDC_FILE` is unset by then), runs the flow's own `repair_timing_helper` and a detailed
  placement. Hold is repaired with 50 ps in hand (`HOLD_SLACK_MARGIN = 50`).
- Floorplan: `CORE_UTILIZATION = 40`, aspect 1, 2 um margin, `PLACE_DENSITY = 0.60`.
- Sign-off timing (flow/sta.tcl), once for each corner with only that corner's Liberty loaded:
  openroad reads 6_final.odb, the SDC (with its `set_timing_derate -early 0.95` and
  `-late 1.05`, on cells and nets), the router's extracted parasitics (6_final.spef, OpenRCX with
  the platform's rules) and propagates the clocks. The worst setup and hold slack include the
  recovery and removal checks of the asynchronous resets. The derate figure is read back from
  the session's own `write_sdc`, the smaller of the early and late margins.
- Route violations: the detailed router's last count and the entries of its DRC report, the
  larger of the two.
- A missing report or figure, an unparsed line, an infinite slack (no path timed), a gap that
  OpenSTA's check_setup finds in the constraints (a port without its delay, an unconstrained
  endpoint, a loop) or a tool's non-zero exit stops the bench with a non-zero exit. Every tool log stays in the run folder;
  the bench prints only `name = number` lines.

## Clocks and the crossings, as constrained

| clock | port | period | why |
|---|---|---|---|
| ref | clk | 4000 ps | the 250 MHz reference |
| fb | fb | 2000 ps | the divider's output: at most 465 MHz (the ring's top at fast, N = 12), constrained at 500 MHz |

Ports: inputs and outputs get a fifth of the reference period (800 ps) outside, against ref; inputs
are driven by a BUFx2 and outputs load 2 fF. lup and ldn move at any phase of ref and go into
two-stage synchronisers; timing them against ref bounds their wire to the first stage.

The fb count crosses into the ref domain as built in mulvane_fbcnt: an 8-bit Gray register in
the fb domain (gray_fb; synthesis merges its top bit with bin_fb[7], which holds the same value)
is sampled by s1 and s2 in the ref domain. The two clocks have no fixed phase, so the SDC gives
the path from the fb register's clock pin to s1 a bound, `set_max_delay 1000 -ignore_clock_latency`
(half an fb period, leaving the other half for the skew between the bits and the sampling
window, so that a ref sample sees at most one bit moving), and `set_false_path -hold` (a ref edge
may fall anywhere in an fb period). The only path from ref into fb is the synchronised reset into
the fb register's asynchronous clear, which leaves while div_run holds the dividers (fb still);
it keeps a bound of one fb period and no removal check.

## Results

Run: `signoff sim signoff/mulvane.toml flow` on commit 2be5610, 2026-12-22 (no corner: the
flow times slow and fast itself); about 4.5 minutes of wall time.

| figure | value | row |
|---|---|---|
| setup slack, slow | 0.897 ns | slack_setup_slow (>= 0): met |
| hold slack, slow | 0.094 ns | slack_hold_slow (>= 0): met |
| setup slack, fast | 0.949 ns | slack_setup_fast (>= 0): met |
| hold slack, fast | 0.050 ns | slack_hold_fast (>= 0): met |
| derate applied | 5 % early and late | flow_derate (>= 5): met |
| route violations | 0 | flow_route (<= 0): met |
| standard cells (fill aside) | 1534 | |
| core area | 342.05 um² (die 22.7 um × 22.7 um) | |
| utilisation | 49.5 % | |
| CPU time | 391.5 s (the flow's stages 237 s of wall time, on two threads) | |

check_setup found no gap at either corner. The cells, from the flow's final metrics of that
run: 159 flip-flops (each with a tie cell on its unused asynchronous set or reset pin: 160
ties), 611 multi-input gates, 187 inverters, 22 clock buffers and 14 clock inverters, 245
buffers from timing repair (51 with the hold repaired to 20 ps, below), 136 tap cells. Routed wire 2804 um, on M2 to M5.
The worst setup path at slow is the crossing's bound itself (bin_fb[7] to s1[7], 897 ps inside
the 1000 ps bound); the worst hold paths are inside the fb counter at fast (bin_fb[3] to
bin_fb[4], 49.7 ps: the repair's 50 ps margin) and a sequencer register's own feedback at
slow (start[2], 93.8 ps). Reports of that run (sta_slow.setup.rpt, sta_fast.hold.rpt and the
others) stay in the bench's run folder.

Before it, with the hold repaired to 20 ps in hand (commit 0a609d2, and the same figures on
331fce3): setup 0.882 / 0.941 ns and hold 0.041 / 0.021 ns at slow / fast, 1340 cells, 45.4 %,
350.9 s of CPU. The 21 ps at fast left little room for a timer that reads the layout
differently, so the margin went to 50 ps (194 more cells).

![routed logic](plots/flow_routed.png)

doc/plots/flow_routed.png: the routed layout of the run on 2be5610, metals M1 to M6, drawn by
flow/plot_layout.py from its 6_final.gds.

## Layout fault

tests/faults/layout_crossing_bound_ns.patch (fault_layout, fails = "spec:slack_setup_slow")
writes the crossing's bound as 1.0, a time in ns, in the SDC whose unit is ps: the path from
the fb register to s1 is then held to 1 ps, which no flip-flop meets. See the note
doc/notes/flow-layout-fault.md for the run of the patched copy.

## Not done here

- The flow's own `make lvs` fails as installed, so no LVS of the layout is run; no DRC of the
  GDS beyond the detailed router's own count is run.
- Typical-corner timing is not run (the rows are at slow and fast).
- The constraints are judged only by this bench's timing; signoff's block checks of an SDC
  (kind block) do not apply to this project's configuration (kind models).
