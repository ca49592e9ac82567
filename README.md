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

Figures per corner from the whole sign-off run of `.ci/run` in a fresh clone of commit c55438d
(empty HOME, CI=true, started 2026-12-22 18:25 UTC): SIGNOFF OPEN after 4608 s (spec 3613 s,
faults 988 s: the four planted faults caught), `make test` 246 passed. Every failure is on
signoff/pending. Commits after c55438d change documents, signoff/pending and this table only.

The table is signoff's own (build/signoff/mulvane/spec/table.md of that run); its Worst, Least
and Greatest columns are over the corners at which a row is judged. Every figure is from the
schematic (transistors, pre-layout) except the model's rows (relock, cold_start, bandwidth,
peaking, jitter and their N = 12 and 14 rows: the edge-by-edge model fitted at that corner;
jitter is an estimate), the flow's rows (the routed logic, OpenROAD, timed at the slow and fast
library corners; signoff prints them under tt), the cosim rows (the whole PLL as transistors with
the logic's RTL in d_cosim) and the loop rows, which come from the specification's two-run
form: lock_typical, lock and model_agreement from the settling run (the IP's detector, pump and
filter as transistors, the oscillator and dividers behavioural, fitted in the bench), lock_count
and power from ten cycles of the whole transistor deck started in lock (doc/loop.md). The
datasheet (doc/datasheet.md) gives each block's figures with their runs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulator and ring: lowest band at the bottom of the control window (schematic) | at most 3 | 2.1252 | GHz | slow | 1.6141 | 2.1252 | met on the schematic |
| regulator and ring: highest band at the top of the control window (schematic) | at least 4 | 4.668 | GHz | slow | 4.668 | 5.8713 | met on the schematic |
| regulator and ring: least overlap of adjacent bands, over all seven pairs (schematic) | at least 5 | 33.161 | % | slow | 33.161 | 141.8 | met on the schematic |
| frequency shift at the band-centre control voltage, Vtn +30 mV with \|Vtp\| -30 mV and the reverse, worst band (schematic) | at most 2 | 3.1817 | % | slow | 2.2454 | 3.1817 | missed on the schematic |
| random jitter 10 kHz to 100 MHz, reference excluded: an estimate from .noise and impulse-sensitivity functions (model) | at most 4 | 3.059 | ps | slow | 3.059 | 3.059 | met on the schematic |
| whole PLL in lock, buffer and its 20 fF load included (schematic) | at most 20 | 0.94444 | mW | tt | 0.94444 | 0.94444 | met on the schematic |
| after 10 us of standby with codes held, time until the phase error stays within 20 ps (model) | at most 300 | 104 | ns | slow | 88 | 104 | met on the schematic |
| from reset release through band search to lock (model) | at most 5 | 2.67 | us | slow | 2.146 | 2.67 | met on the schematic |
| closed-loop -3 dB bandwidth at N = 16 (model) | at least 6, at most 18 | 7.183 | MHz | slow | 7.183 | 16.687 | met on the schematic |
| closed-loop peaking at N = 16 (model) | at most 2 | 0.931 | dB | fast | 0.741 | 0.931 | met on the schematic |
| reference spur from the detector-and-pump bench in lock, with the oscillator's gain (schematic) | at most -35 | -88.499 | dBc | fast | -102.86 | -88.499 | met on the schematic |
| N = 16, from a preset band and control voltage with a phase error: worst \|phase error\| over the last ten reference cycles (schematic) | at most 20 | 7.8697 | ps | tt | 7.8697 | 7.8697 | met on the schematic |
| as lock_typical, at every corner (schematic) | at most 20 | 9.7838 | ps | slow | 7.5187 | 9.7838 | met on the schematic |
| mean output frequency over the last ten reference cycles against 16 x 250 MHz (schematic) | at most 500 | 191.41 | ppm | slow | 85.083 | 191.41 | met on the schematic |
| phase-step response of the model against the transistor loop at the same corner (model and schematic) | at most 20 | 7.8624 | % | fast | 1.539 | 7.8624 | met on the schematic |
| cases of the self-checking bench around the model that failed (cocotb, Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run: cold start at N = 12, 14 and 16, standby and relock, loss of lock with fb lagging and with fb leading, an unreachable band search, registers | at least 8 | 20 |  | tt | 20 | 20 | met |
| output bits that are X or Z after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| routed logic, slow library corner, 5 % derate (OpenROAD) | at least 0 | 0.89659 | ns | tt | 0.89659 | 0.89659 | met |
| slack_hold_slow | at least 0 | 0.093776 | ns | tt | 0.093776 | 0.093776 | met |
| slack_setup_fast | at least 0 | 0.94902 | ns | tt | 0.94902 | 0.94902 | met |
| slack_hold_fast | at least 0 | 0.049699 | ns | tt | 0.049699 | 0.049699 | met |
| on-chip variation derate that the flow applied, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| violations left by the detailed router (OpenROAD) | at most 0 | 0 |  | tt | 0 | 0 | met |
| regulator, control voltage to ring supply, -3 dB, loaded by the ring: five times the widest loop bandwidth (schematic) | at least 90 | 132.84 | MHz | slow | 132.84 | 644.24 | met on the schematic |
| phase margin of the regulator's own loop, loaded by the ring (schematic) | at least 45 | 78.427 | deg | fast | 78.427 | 86.664 | met on the schematic |
| divider's highest correct input frequency over the highest the ring can reach: top band, control voltage at the pump's upper limit (schematic) | at least 10 | 150 | % | tt | 150 | 150 | met on the schematic |
| output buffer swing as a share of vdd, driving 20 fF (schematic) | at least 90 | 99.749 | % | slow | 99.749 | 100.7 | met on the schematic |
| jitter_stretch | at most 3 | 3.059 | ps | slow | 3.059 | 3.059 | missed on the schematic (stretch) |
| least output duty cycle over the fixed-seed mismatch run, 15 mV sigma threshold offset (schematic) | at least 47 | 48.989 | % | tt | 48.989 | 48.989 | met on the schematic (stretch) |
| duty_high_stretch | at most 53 | 52.446 | % | tt | 52.446 | 52.446 | met on the schematic (stretch) |
| the wake from standby with codes held, every analog block as transistors and the logic's RTL in Icarus (d_cosim) making every control from the deck's own ref, fb and late flags: worst \|fb - ref\| over the run's last ten reference cycles, within the specification's lock limit (schematic + RTL) | at most 20 | 13.13 | ps | tt | 13.13 | 13.13 | met on the schematic |
| the same run: each control pin's edges against the logic's wake (reg_en at w, ring and buffers at w + 8, dividers and detector at w + 12, pump at w + 14, codes and preset held), the pre-roll's parked state and the logic's status outputs: checks that fail (schematic + RTL) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| N = 14, from a preset band and control voltage with a phase error: worst \|phase error\| over the last ten reference cycles of the settling run (schematic) | at most 20 | 9.893 | ps | tt | 9.893 | 9.893 | met on the schematic |
| mean output frequency over the last ten reference cycles of the transistor run against 14 x 250 MHz (schematic) | at most 500 | 88.83 | ppm | tt | 88.83 | 88.83 | met on the schematic |
| ten reference cycles of the whole transistor deck at N = 14, started in lock: 1 when each holds one fb edge and 14 outp edges (schematic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the same ten cycles: +1 when the integrating capacitor's charge per cycle moves against the phase error (schematic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| phase-step response of the model against the settling run at N = 14 (model and schematic) | at most 20 | 1.9508 | % | tt | 1.9508 | 1.9508 | met on the schematic |
| static phase offset of the detector and pump in lock under threshold mismatch (15 mV sigma on every transistor of both, the bench's fixed seeds 1 to 4), the largest in magnitude: under half the detector's late-flag window at its least (tw 111 ps at fast), so the lock detector keeps half its window for the loop's own error (schematic) | at least -50, at most 50 | -8.7505 | ps | tt | -8.7505 | -8.7505 | met on the schematic |
| reference spur under the same mismatch, from the ripple in lock with 25 GHz/V, the top of the ring's budgeted gain: the specification's spur limit (schematic) | at most -35 | -77.299 | dBc | tt | -77.299 | -77.299 | met on the schematic |
| late flags under the same mismatch, the pump bench's wide, narrow, stuck, held-reset and wake cases: wrong decisions (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Icp that the loop sees (slope of the net charge a cycle in the fb offset) under the same mismatch, largest \|Icp_seed / Icp_nominal - 1\| over seeds 1 to 4: the bandwidth row's 6 to 18 MHz is 3 : 1, the corners' nominal spread took 2.36 : 1 (6.657 MHz at slow to 15.69 at tt, whole run on cfc0595), leaving 1.27 : 1 for the mismatch, -11 % to +13 % of bandwidth about a centred loop; the model's transfer gives the bandwidth ~ Icp^1.15 at slow and at tt, so -10 % to +11 % of Icp (schematic) | at most 10 | 18.322 | % | tt | 18.322 | 18.322 | missed on the schematic |
| output's peak-to-peak time interval error under a 10 mV peak-to-peak sinusoid on vdd at 1 to 250 MHz (the project's statement of the specification's later work), worst over 1 (quasi-static), 10, 30, 100 and 250 MHz: the regulator-and-ring deck's modulation of outp and dclk (transistors) through the loop's H (model/loop.py with Icp, Kvco and the regulator's pole measured at the corner), plus the dividers' delay and the pump's offset against vdd through H at the alias (schematic and model) | at most 2 | 16.262 | ps | fast | 7.756 | 16.262 | missed on the schematic |
| ring woken from all nodes at 0 V, every band, fixed mismatch seeds: wakes that latched instead of oscillating (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| late flags, one decision per reference cycle, over wide, narrow and stuck pulses of both signs, held reset and wake: wrong decisions (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| divide ratio over many cycles, N = 12, 14 and 16: miscounts (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| first fb rise after the release, less N input periods, N = 12: within one 4 GHz period (schematic) | at least -250, at most 250 | -43.08 | ps | fast | -43.08 | -20 | met on the schematic |
| as divider_first_edge_12, N = 14 (schematic) | at least -250, at most 250 | -43.03 | ps | fast | -43.03 | -19.74 | met on the schematic |
| as divider_first_edge_12, N = 16 (schematic) | at least -250, at most 250 | -43.02 | ps | fast | -43.02 | -19.61 | met on the schematic |
| phase-aligned wake of the whole wake path (ring held through the regulator's wait, ring and buffers released 4 edges before the dividers), nominal and fixed mismatch seeds: fb intervals from the release that are not 16 ring periods (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| least time from the dividers' release (div2's internal reset, which its synchroniser lets go after a falling dclk edge) to a rising dclk edge, nominal and fixed mismatch seeds: a tenth of the 4 GHz ring period, so that the first count cannot race (schematic) | at least 25 | 88.961 | ps | slow | 88.961 | 105.11 | met on the schematic |
| div2's retimed release: its internal reset's fall to the nearest rising clock edge at div2's pin, least of the three chains: 95.9 / 81.0 / 105.9 ps measured at tt / slow / fast; 50 ps, a fifth of the 4 GHz period, holds the synchroniser's half period by design (schematic) | at least 50 | 81.7 | ps | slow | 81.7 | 106.41 | met on the schematic |
| first fb edge after ref k+1 at wake, max - min over nominal and fixed mismatch seeds: the model takes one offset a corner, and half a 4 GHz ring period keeps every seed's first edge nearer that offset than to the next ring edge (schematic) | at most 125 | 17.27 | ps | slow | 8.2702 | 17.27 | met on the schematic |
| supply current of the whole PLL parked as the logic leaves it in standby, operating point: 3.86 uA measured at slow with the x4 ring and its 448-fin pass device; 10 uA, half the plan's 20 uA budget, leaves 2.6x for what the extraction adds (schematic) | at most 10 | 4.544 | uA | slow | 0.0085138 | 4.544 | met on the schematic |
| current out of vctrl in standby, either sign, operating point: 0.76 nA measured at slow with the widened preset gates; 2 nA (0.2 mV of droop in 10 us) keeps 2.6x margin inside the plan's 5 nA, 0.5 mV (schematic) | at least -2, at most 2 | 0.94798 | nA | fast | 0.42655 | 0.94798 | met on the schematic |
| cold start from every node at 0 V with the logic's timing (preset 256 cycles, ring released at edge 252, dividers at 256): ring not making 10 full-swing cycles before the dividers' release, or fb not at the ring's / 16 within 1 % (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cold start: vctrl less vmid when the ring is released (edge 252), the voltage at which the band search counts: 5 mV moves the ring by about 50 MHz (1.3 %) at the 9.5 to 10.4 GHz/V of the lock points (design review R11), a fraction of a band step (schematic) | at least -5, at most 5 | -0.0020894 | mV | slow | -0.0020894 | 0.0018196 | met on the schematic |
| preset path that charges C1 (vmid's source, the filter's vmid gates, the R bypass), small-signal at vmid (schematic) | at most 1000 | 827.81 | Ohm | slow | 413.96 | 827.81 | met on the schematic |
| vctrl from 0 V to within 1 mV of its preset value, from the preset pin; inside the logic's 1.024 us wait (schematic) | at most 900 | 608.76 | ns | slow | 218.91 | 608.76 | met on the schematic |
| leakage out of vctrl at 0.40 V in standby: filter gates, pump and regulator input (schematic) | at most 5 | 0.815 | nA | slow | 0.51589 | 0.815 | met on the schematic |
| vctrl's droop over 10 us of standby from 0.40 V, on the filter's C1 + C2 (schematic) | at most 0.5 | 0.084113 | mV | fast | 0.051073 | 0.084113 | met on the schematic |
| the filter's R in operation (preset gates off) against its written value times rfac (schematic) | at least 99, at most 101 | 99.997 | % | slow | 99.997 | 100 | met on the schematic |
| supply current of one buffer with en = 0, ring held or its supply off: leakage only (schematic) | at most 500 | 215.06 | nA | slow | 0.48243 | 215.06 | met on the schematic |
| with en = 0, outp's distance from vss and outn's from vdd, worst buffer and ring state (schematic) | at most 10 | 0.05207 | mV | slow | 6.128e-05 | 0.05207 | met on the schematic |
| buffer en pin to the first of three full-swing cycles within 2 % of the steady duty, en with or after ring en; the logic gives 16 ns (schematic) | at most 8 | 3.5831 | ns | slow | 1.7666 | 3.5831 | met on the schematic |
| largest step between adjacent bands at the corner's vmid (design review R11) (schematic) | at most 8 | 6.4235 | % | slow | 5.2441 | 6.4235 | met on the schematic |
| closed-loop -3 dB bandwidth at N = 14, every lock point the search can reach (the one nearer its limit in ratio): the specification sets 6 to 18 MHz at N = 16 and no figure at 12 or 14; held to the same 6 to 18 MHz, since the link's receiver tracks the forwarded clock's jitter the same way at every ratio, and the filter, pump and jitter budget are N = 16's (model) | at least 6, at most 18 | 20.454 | MHz | fast | 8.394 | 20.454 | missed on the schematic |
| closed-loop peaking at N = 14, worst over the reachable lock points: the specification's 2 dB, which a user expects at every N (model) | at most 2 | 0.798 | dB | tt | 0.665 | 0.798 | met on the schematic |
| from reset release through band search to lock at N = 14, the logic's RTL around the model: the specification's cold-start limit (model) | at most 5 | 2.574 | us | slow | 2.374 | 2.574 | met on the schematic |
| after 10 us of standby with codes held at N = 14, time until the phase error stays within 20 ps, worst over the release phases: the specification's relock limit (model) | at most 300 | 100 | ns | slow | 76 | 100 | met on the schematic |
| as bandwidth_n14, at N = 12: held to the same 6 to 18 MHz (model) | at least 6, at most 18 | 31.593 | MHz | fast | 7.682 | 31.593 | missed on the schematic |
| as peaking_n14, at N = 12 (model) | at most 2 | 0.723 | dB | slow | 0.523 | 0.723 | met on the schematic |
| as cold_start_n14, at N = 12 (model) | at most 5 | 2.934 | us | slow | 2.53 | 2.934 | met on the schematic |
| as relock_n14, at N = 12 (model) | at most 300 | 92 | ns | slow | 72 | 92 | met on the schematic |
| outq's rising crossing (vdd/2) behind outp's as degrees of the period, its error from 90, the largest \|error\| of the buffer bench's three points (0.30 V band 0, 0.40 V band 3, 0.50 V band 7); 2 degrees (1.4 ps at 4 GHz) is the project's own limit for a receiver sampling at the eye centre (schematic) | at most 2 | 0.12595 | deg | fast | 0.028136 | 0.12595 | met on the schematic |
| I to Q phase error from 90 degrees under threshold mismatch (15 mV sigma delvtrand on every transistor of the ring, regulator, bias and the four buffers; the fixed seeds of the buffer bench's duty rows, 0.40 V band 3), the worst seed (schematic) | at most 3 | 8.3919 | deg | tt | 8.3919 | 8.3919 | missed on the schematic |

Met in that run: range, overlap, band steps, jitter (3.06 ps at slow, an estimate), power (0.94
mW with the quadrature pair and its dummy), relock, cold start, bandwidth (7.18 to 16.69 MHz),
peaking, spur, lock at every corner, lock_count, the model's agreement, the logic's bench, cases
and reset test, the flow's rows (setup slack 0.897 / 0.949 ns and hold slack 0.094 / 0.050 ns
at the slow / fast library corners with a 5 % derate, no route violation), the loop with the
RTL in the run (13.13 ps, the sequence without error), the loop at N = 14 at tt, the model's
peaking, cold start and relock at N = 12 and 14, the quadrature phase (0.13 deg at worst), the
regulator, divider, buffer, wake, start-up, preset and mismatch rows but one, and the duty
stretch rows. Not met, each on signoff/pending with its attempts: balance (3.18 % at slow),
bandwidth at N = 14 (fast) and N = 12 (tt and fast), the pump current's spread under mismatch
(18.3 %), supply ripple (16.3 ps at fast against 2 ps), the quadrature phase under mismatch
(8.39 deg against 3), and the jitter stretch (3.06 ps against 3); also the crossings' open
items and CI's time (77 minutes against 60).

With the wire load on every local net doubled (`make wire2`, 0.30 fF, on c625e6f, before the
quadrature outputs) every row was met but balance, with 10 % of margin or more (datasheet,
section "With the wire load doubled, and the crossings"); that sweep was not rerun on the
quadrature change, which runs the ring 0.5 to 0.7 % faster at tt and 1.2 to 1.5 % at slow.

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
fresh clone of c55438d with an empty HOME, on an otherwise idle machine (2026-12-22 19:50 UTC),
it ran 576 s (9.6 minutes; the bench's CPU 982 s) and exited 0 with every row of the loop at tt
met (lock 7.87 ps, 98 ppm, model agreement 1.5 %, 0.944 mW), inside the 20-minute aim. `make
test` in a fresh clone with an empty HOME is the first step of the whole run above (246
passed). `make signoff` runs every bench at every corner (what CI runs after the tests);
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
