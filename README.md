# Mulvane

Mulvane is the transmit clock PLL of a forwarded-clock die-to-die link: a 4 GHz integer-N
supply-regulated ring PLL on a 250 MHz reference, N = 12, 14 or 16 (3.0 to 4.0 GHz), on ASAP7
low-threshold FinFET models at 0.7 V ±5 % and -40 to 125 °C, with a standby state that holds its
band and control voltage and relocks fast. The ring's delay cell is balanced against threshold
shift (the rise's sensitivity to |Vtp| against the fall's to Vtn), a technique from
radiation-hard SOS work; the ring is width-scaled four times for its phase noise and its band
bank is a seven-segment thermometer with even steps (fitted with the doubled wire load counted). Every analog block is a hand-written
transistor subcircuit in analog/; the control logic is synthesisable SystemVerilog in rtl/; an
edge-by-edge Python model (model/mulvane.py) takes its parameters from the block benches at each
corner, and a cocotb bench closes the logic's loops around it. The logic goes through the kit's
stock OpenROAD flow (flow/), and the whole PLL as transistors runs with the logic's RTL in the
simulation (ngspice's d_cosim with Icarus, benches/cosim.py). signoff/pending lists what is open.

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
             +---------+       +-----------+   +-------+  async reset (div_run) on both dividers;
                                                          div2's release retimed on dclk's fall
   mulvane_ctrl (rtl/, clk = ref; fb counter in the fb domain): sequencer, band search,
   closed-loop trial, lock and loss-of-lock detector, standby and phase-aligned wake, registers
     -> band[2:0] nsel[1:0] reg_en ring_en buf_en cp_en preset div_run pfd_rstb    <- lup ldn fb
```

## Results

Figures per corner from the whole sign-off run of `.ci/run` in a fresh clone of commit cfc0595
(empty HOME, CI=true, started 2026-12-22 03:22 UTC): SIGNOFF OPEN after 3122 s (spec 2558 s,
faults 559 s: the three planted faults caught), `make test` 198 passed. Every failure is on
signoff/pending. Commits after cfc0595 change comments, documents and this table only.

The table is signoff's own (build/signoff/mulvane/spec/table.md of that run); its Worst, Least
and Greatest columns are over the corners at which a row is judged. Every figure is from the
schematic (transistors, pre-layout) except the model's rows (relock, cold_start, bandwidth,
peaking, jitter: the edge-by-edge model fitted at that corner; jitter is an estimate) and the
loop rows, which come from the specification's two-run form: lock_typical, lock and
model_agreement from the settling run (the IP's detector, pump and filter as transistors, the
oscillator and dividers behavioural, fitted in the bench), lock_count and power from ten cycles
of the whole transistor deck started in lock (doc/loop.md). The datasheet (doc/datasheet.md,
section "Every row") gives each row at tt, slow and fast with its margin, and with the wire load
doubled.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulator and ring: lowest band at the bottom of the control window (schematic) | at most 3 | 2.1042 | GHz | slow | 1.6561 | 2.1042 | met on the schematic |
| regulator and ring: highest band at the top of the control window (schematic) | at least 4 | 4.5982 | GHz | slow | 4.5982 | 5.8658 | met on the schematic |
| regulator and ring: least overlap of adjacent bands, over all seven pairs (schematic) | at least 5 | 33.161 | % | slow | 33.161 | 135.24 | met on the schematic |
| frequency shift at the band-centre control voltage, Vtn +30 mV with \|Vtp\| -30 mV and the reverse, worst band (schematic) | at most 2 | 3.0979 | % | slow | 2.1672 | 3.0979 | missed on the schematic |
| random jitter 10 kHz to 100 MHz, reference excluded: an estimate from .noise and impulse-sensitivity functions (model) | at most 4 | 3.199 | ps | slow | 3.199 | 3.199 | met on the schematic |
| whole PLL in lock, buffer and its 20 fF load included (schematic) | at most 20 | 0.74869 | mW | tt | 0.74869 | 0.74869 | met on the schematic |
| after 10 us of standby with codes held, time until the phase error stays within 20 ps (model) | at most 300 | 96 | ns | slow | 88 | 96 | met on the schematic |
| from reset release through band search to lock (model) | at most 5 | 2.91 | us | slow | 2.11 | 2.91 | met on the schematic |
| closed-loop -3 dB bandwidth at N = 16 (model) | at least 6, at most 18 | 6.657 | MHz | slow | 6.657 | 15.693 | met on the schematic |
| closed-loop peaking at N = 16 (model) | at most 2 | 0.966 | dB | fast | 0.773 | 0.966 | met on the schematic |
| reference spur from the detector-and-pump bench in lock, with the oscillator's gain (schematic) | at most -35 | -87.871 | dBc | fast | -102.84 | -87.871 | met on the schematic |
| N = 16, from a preset band and control voltage with a phase error: worst \|phase error\| over the last ten reference cycles (schematic) | at most 20 | 8.7878 | ps | tt | 8.7878 | 8.7878 | met on the schematic |
| as lock_typical, at every corner (schematic) | at most 20 | 10.534 | ps | slow | 7.8947 | 10.534 | met on the schematic |
| mean output frequency over the last ten reference cycles against 16 x 250 MHz (schematic) | at most 500 | 178.83 | ppm | slow | 73.487 | 178.83 | met on the schematic |
| phase-step response of the model against the transistor loop at the same corner (model and schematic) | at most 20 | 12.614 | % | fast | 1.8467 | 12.614 | met on the schematic |
| cases of the self-checking bench around the model that failed (cocotb, Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run: cold start at N = 12, 14 and 16, standby and relock, loss of lock with fb lagging and with fb leading, an unreachable band search, registers | at least 8 | 20 |  | tt | 20 | 20 | met |
| output bits that are X or Z after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| routed logic, slow library corner, 5 % derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| slack_hold_slow | at least 0 |  | ns |  |  |  | not measured |
| slack_setup_fast | at least 0 |  | ns |  |  |  | not measured |
| slack_hold_fast | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate that the flow applied, early and late | at least 5 |  | % |  |  |  | not measured |
| violations left by the detailed router (OpenROAD) | at most 0 |  |  |  |  |  | not measured |
| regulator, control voltage to ring supply, -3 dB, loaded by the ring: five times the widest loop bandwidth (schematic) | at least 90 | 133.21 | MHz | slow | 133.21 | 643.65 | met on the schematic |
| phase margin of the regulator's own loop, loaded by the ring (schematic) | at least 45 | 78.547 | deg | fast | 78.547 | 86.701 | met on the schematic |
| divider's highest correct input frequency over the highest the ring can reach: top band, control voltage at the pump's upper limit (schematic) | at least 10 | 150 | % | tt | 150 | 150 | met on the schematic |
| output buffer swing as a share of vdd, driving 20 fF (schematic) | at least 90 | 99.826 | % | slow | 99.826 | 100.79 | met on the schematic |
| jitter_stretch | at most 3 | 3.199 | ps | slow | 3.199 | 3.199 | missed on the schematic (stretch) |
| least output duty cycle over the fixed-seed mismatch run, 15 mV sigma threshold offset (schematic) | at least 47 | 49 | % | tt | 49 | 49 | met on the schematic (stretch) |
| duty_high_stretch | at most 53 | 52.465 | % | tt | 52.465 | 52.465 | met on the schematic (stretch) |
| ring woken from all nodes at 0 V, every band, fixed mismatch seeds: wakes that latched instead of oscillating (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| late flags, one decision per reference cycle, over wide, narrow and stuck pulses of both signs, held reset and wake: wrong decisions (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| divide ratio over many cycles, N = 12, 14 and 16: miscounts (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| first fb rise after the release, less N input periods, N = 12: within one 4 GHz period (schematic) | at least -250, at most 250 | -43.08 | ps | fast | -43.08 | -20 | met on the schematic |
| as divider_first_edge_12, N = 14 (schematic) | at least -250, at most 250 | -43.03 | ps | fast | -43.03 | -19.74 | met on the schematic |
| as divider_first_edge_12, N = 16 (schematic) | at least -250, at most 250 | -43.02 | ps | fast | -43.02 | -19.61 | met on the schematic |
| phase-aligned wake of the whole wake path (ring held through the regulator's wait, ring and buffers released 4 edges before the dividers), nominal and fixed mismatch seeds: fb intervals from the release that are not 16 ring periods (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least time from the dividers' release (div2's internal reset, which its synchroniser lets go after a falling dclk edge) to a rising dclk edge, nominal and fixed mismatch seeds: a tenth of the 4 GHz ring period, so that the first count cannot race (schematic) | at least 25 | 88.975 | ps | slow | 88.975 | 105.19 | met on the schematic |
| div2's retimed release: its internal reset's fall to the nearest rising clock edge at div2's pin, least of the three chains: 95.9 / 81.0 / 105.9 ps measured at tt / slow / fast; 50 ps, a fifth of the 4 GHz period, holds the synchroniser's half period by design (schematic) | at least 50 | 81.7 | ps | slow | 81.7 | 106.41 | met on the schematic |
| first fb edge after ref k+1 at wake, max - min over nominal and fixed mismatch seeds: the model takes one offset a corner, and half a 4 GHz ring period keeps every seed's first edge nearer that offset than to the next ring edge (schematic) | at most 125 | 19.108 | ps | fast | 12.711 | 19.108 | met on the schematic |
| supply current of the whole PLL parked as the logic leaves it in standby, operating point: 3.86 uA measured at slow with the x4 ring and its 448-fin pass device; 10 uA, half the plan's 20 uA budget, leaves 2.6x for what the extraction adds (schematic) | at most 10 | 3.9409 | uA | slow | 0.0073202 | 3.9409 | met on the schematic |
| current out of vctrl in standby, either sign, operating point: 0.76 nA measured at slow with the widened preset gates; 2 nA (0.2 mV of droop in 10 us) keeps 2.6x margin inside the plan's 5 nA, 0.5 mV (schematic) | at least -2, at most 2 | 0.93501 | nA | fast | 0.46005 | 0.93501 | met on the schematic |
| cold start from every node at 0 V with the logic's timing (preset 256 cycles, ring released at edge 252, dividers at 256): ring not making 10 full-swing cycles before the dividers' release, or fb not at the ring's / 16 within 1 % (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cold start: vctrl less vmid when the ring is released (edge 252), the voltage at which the band search counts: 5 mV moves the ring by about 50 MHz (1.3 %) at the 9.5 to 10.4 GHz/V of the lock points (design review R11), a fraction of a band step (schematic) | at least -5, at most 5 | -0.002105 | mV | slow | -0.002105 | 0.001723 | met on the schematic |
| preset path that charges C1 (vmid's source, the filter's vmid gates, the R bypass), small-signal at vmid (schematic) | at most 1000 | 827.81 | Ohm | slow | 413.96 | 827.81 | met on the schematic |
| vctrl from 0 V to within 1 mV of its preset value, from the preset pin; inside the logic's 1.024 us wait (schematic) | at most 900 | 608.66 | ns | slow | 218.91 | 608.66 | met on the schematic |
| leakage out of vctrl at 0.40 V in standby: filter gates, pump and regulator input (schematic) | at most 5 | 0.81398 | nA | slow | 0.51285 | 0.81398 | met on the schematic |
| vctrl's droop over 10 us of standby from 0.40 V, on the filter's C1 + C2 (schematic) | at most 0.5 | 0.083397 | mV | fast | 0.050728 | 0.083397 | met on the schematic |
| the filter's R in operation (preset gates off) against its written value times rfac (schematic) | at least 99, at most 101 | 99.997 | % | slow | 99.997 | 100 | met on the schematic |
| supply current of one buffer with en = 0, ring held or its supply off: leakage only (schematic) | at most 500 | 215.06 | nA | slow | 0.48112 | 215.06 | met on the schematic |
| with en = 0, outp's distance from vss and outn's from vdd, worst buffer and ring state (schematic) | at most 10 | 0.05207 | mV | slow | 6.126e-05 | 0.05207 | met on the schematic |
| buffer en pin to the first of three full-swing cycles within 2 % of the steady duty, en with or after ring en; the logic gives 16 ns (schematic) | at most 8 | 3.5759 | ns | slow | 1.7356 | 3.5759 | met on the schematic |
| largest step between adjacent bands at the corner's vmid (design review R11) (schematic) | at most 8 | 6.3659 | % | slow | 5.2425 | 6.3659 | met on the schematic |
| static phase offset of the detector and pump in lock under threshold mismatch (15 mV sigma on every transistor of both, the bench's fixed seeds 1 to 4), the largest in magnitude: under half the detector's late-flag window at its least (tw 111 ps at fast), so the lock detector keeps half its window for the loop's own error (schematic) | at least -50, at most 50 | -8.4669 | ps | tt | -8.4669 | -8.4669 | met on the schematic |
| reference spur under the same mismatch, from the ripple in lock with 25 GHz/V, the top of the ring's budgeted gain: the specification's spur limit (schematic) | at most -35 | -78.032 | dBc | tt | -78.032 | -78.032 | met on the schematic |
| late flags under the same mismatch, the pump bench's wide, narrow, stuck, held-reset and wake cases: wrong decisions (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

Met in that run: range, overlap, band steps (5.24 to 6.37 %), jitter (3.20 ps at slow, an
estimate), power (0.75 mW), relock, cold start, bandwidth (6.66 to 15.69 MHz), peaking, spur,
lock at every corner (the settling run: 8.79 / 10.53 / 7.89 ps at tt / slow / fast),
lock_count (+73 to +179 ppm in the ten cycles of the whole transistor deck), the model's
agreement (5.1 / 1.8 / 12.6 %), the logic's bench, cases and reset test, the regulator,
divider, buffer, wake, start-up, preset and mismatch rows (static phase offset -8.47 ps worst
over four seeds); the duty stretch rows (49.0 to 52.5 %). Not met: balance (3.10 % at slow,
after three recorded attempts), the flow's rows (not built), the jitter stretch (3.20 ps):
signoff/pending, which also lists what is not built (the logic's layout and its fault, N = 12
and 14 rows, quadrature outputs), the pump servo's restart at a wake, the pump current's spread
under mismatch, the crossings' open margins and CI's time.

With the wire load on every local net doubled (`make wire2`, 0.30 fF) every row is met but
balance, and every row met keeps 10 % of margin or more; the least are buffer_swing 11 %,
bandwidth 11 % (17.31 MHz at tt, after the loop filter's R went from 2.0 to 1.975 kOhm to centre
the bandwidth's spread: design review R26) and range_high 12 % (datasheet, section "With the
wire load doubled, and the crossings").

## Required tools

- `signoff`, the project's sign-off tool, on PATH (required): it runs every bench at the
  typical, slow and fast corners and holds each figure to the specification's locked rows
  (signoff/mulvane.limits.toml, included by signoff/mulvane.toml). Its last line is the verdict:
  only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on signoff/pending,
  and `SIGNOFF FAIL` that something failed that is not.
- ngspice 45 with the ASAP7 kit under $PDK_ROOT (BSIM-CMG through OSDI), Icarus Verilog 13 (the
  logic bench and the cosim bench's d_cosim), OpenROAD, Yosys and OpenROAD-flow-scripts in
  $FLOW_HOME (default /opt/orfs/flow; the flow bench, flow/), Python 3.11 with the packages of
  requirements.txt (NumPy, pytest, cocotb, matplotlib), which both commands below install.

## A release

`signoff run signoff/mulvane.toml --release` applies the release bars, under which an open item
fails (signoff's own help: "apply the release bars; an open item fails"), and it refuses
`--only` ("a release runs every check: drop --only"). It was tried in a fresh clone of 5c15470
(2026-12-22, empty HOME): it printed the N/A lines of the Liberty checks and "PASS lock 2 of 2
items passed", and was stopped after 150 s inside its spec check, before a verdict, so as not
to run a second whole run beside the CI run. It was not run to its end. While signoff/pending
holds rows, a release cannot end in SIGNOFF PASS; only SIGNOFF PASS is signed off.

## Two commands

    make          # the loop at tt: fits, the settling run, the lock run, the model's agreement
    make test     # the measurement, model, bench and logic tests (pytest); .ci/run calls it

Each installs requirements.txt first. `make` runs `signoff sim signoff/mulvane.toml loop
--corner tt` and exits non-zero when a row of that bench misses or gets no value. The loop bench
runs the specification's two-run form with up to three simulators at once (doc/loop.md). In a
fresh clone of 1b650e7 with an empty HOME, on an otherwise idle machine (2026-12-22 04:19 UTC),
it ran 590 s (9.8 minutes; the bench's CPU 1021 s) and exited 0 with every row of the loop at tt
met, inside the 20-minute aim. Earlier runs on a866b62 and 6bd750b took 1062 to 1402 s (the
bench's CPU 1908 to 2352 s); the bench and its fits have changed since, and so has the
machine's load, so this run is the one the aim is judged on. `make signoff` runs every bench at every corner (what CI runs after the tests);
`make sim BENCH=ring CORNER=slow` runs one bench at one corner; `make logic` runs the logic
bench; `make flow` runs the logic through OpenROAD (doc/flow.md). Two longer sweeps stay outside CI: `make wire2` runs every
corner bench at tt, slow and fast with the wire load doubled, and `make crossings` runs each
block's shortest bench at the crossed corners; `make rows NORMAL=... NORMAL_RUN=...
WIRE2_RUN=...` writes the datasheet's table of rows from a whole run and the wire-load sweep.

## Where things are

analog/ (one block a file; mulvane_pll.sp wires them), flow/ (the logic's OpenROAD flow: config.mk,
SDC, run script), rtl/ (the control logic, one module a
file), tb/ (its cocotb bench around the model and its reset test), benches/ (command benches
that signoff runs, and the plot generators; benches/behavioural/ holds the behavioural loop used
before the transistor blocks), model/ (the edge-by-edge model, the jitter estimate, measurement
code, loop arithmetic), tests/ (pytest; cases/ are inputs the project wrote, among them the
plant parameter sets of each corner; faults/ the planted slips), signoff/ (configuration,
locked limits, pending list), doc/ (datasheet.md, design_review.rst, architecture, model,
logic, jitter and loop documents, notes of each design failure, plots).
