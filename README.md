# Mulvane

Mulvane is the transmit clock PLL of a forwarded-clock die-to-die link: a 4 GHz integer-N
supply-regulated ring PLL on a 250 MHz reference, N = 12, 14 or 16 (3.0 to 4.0 GHz), on ASAP7
low-threshold FinFET models at 0.7 V ±5 % and -40 to 125 °C. The ring's delay cell is balanced
against threshold shift (the rise's sensitivity to |Vtp| against the fall's to Vtn), a technique
from radiation-hard SOS work. Every analog block is a hand-written transistor subcircuit in
analog/; the control logic, the edge-by-edge model and the logic's layout are not built yet
(signoff/pending lists them).

```
            +--------+ up/dn +--------+ vctrl  +------+ vring  +-----------------+ p0..p3,n0..n3
 ref ------>|  PFD   |------>|   CP   |---+--->| REG  |------->| RING 4 x pseudo-|----+
 (250 MHz)  | 2 FF,  |       |steering|   |    | 5T OTA       | diff, band[2:0] |    |
      +---->| AND rst|       | + UGB  |   |    | + PMOS pass  | en (wake)       |    |
      |     +--------+       +--------+  LPF: R + C1 series, C2 shunt,              |
      |      rstb  lup ldn  (late flags)       preset to vmid, R bypassed in preset  |
      |                                                          +-------+  outp/outn (20 fF)
      |                                                      +-->|  BUF  |--> to the link
      |  fb  +---------+  f/2  +-----------+   +-------+     |   +-------+
      +------| DIV678  |<------|  DIV2     |<--|  BUF  |<----+   (same cell, divider load)
             | TSPC /6,7,8     | TSPC /2   |   +-------+
             +---------+       +-----------+    async reset (div_run) on both dividers
```

## Results

From the whole sign-off run (`signoff run signoff/mulvane.toml`, called by `.ci/run` in a fresh
clone of commit 32f02c9 on 2026-12-20, 38 minutes wall time on 8 cores), its spec/table.md as
written. Each row says whether its figure comes from the schematic (transistors, pre-layout)
or the model; "not measured" rows belong to parts not built yet, and every row not met is on
signoff/pending with its reason. That run's verdict was SIGNOFF FAIL: besides the rows on the
pending list, the pump bench stopped at slow (its held-dn ramp no longer reached the window's
top after the filter's R went to 2.0 kΩ; the ramp has since been moved up) and the loop at fast
stopped on "timestep too small" (lock_count at fast is now on the pending list). The whole
transistor loop at tt meets lock_typical there: 13.8 ps worst over the last ten reference
cycles, -74 ppm, 0.50 mW. The next .ci/run, on a fresh clone of commit a37df47, ended SIGNOFF
OPEN (every failure on the pending list; 2338 s) with the same loop figures and the pump met at
every corner (spur -96.8 / -105.7 / -97.9 dBc at tt / slow / fast).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulator and ring: lowest band at the bottom of the control window (schematic) | at most 3 | 1.7118 | GHz | slow | 1.2218 | 1.7118 | met on the schematic |
| regulator and ring: highest band at the top of the control window (schematic) | at least 4 | 4.6617 | GHz | slow | 4.6617 | 5.722 | met on the schematic |
| regulator and ring: least overlap of adjacent bands, over all seven pairs (schematic) | at least 5 | 27.385 | % | slow | 27.385 | 148.53 | met on the schematic |
| frequency shift at the band-centre control voltage, Vtn +30 mV with \|Vtp\| -30 mV and the reverse, worst band (schematic) | at most 2 | 3.3268 | % | slow | 2.4357 | 3.3268 | missed on the schematic |
| random jitter 10 kHz to 100 MHz, reference excluded: an estimate from .noise and impulse-sensitivity functions (model) | at most 4 |  | ps |  |  |  | not measured |
| whole PLL in lock, buffer and its 20 fF load included (schematic) | at most 20 | 0.5018 | mW | tt | 0.5018 | 0.5018 | met on the schematic |
| after 10 us of standby with codes held, time until the phase error stays within 20 ps (model) | at most 300 |  | ns |  |  |  | not measured |
| from reset release through band search to lock (model) | at most 5 |  | us |  |  |  | not measured |
| closed-loop -3 dB bandwidth at N = 16 (model) | at least 6, at most 18 |  | MHz |  |  |  | not measured |
| closed-loop peaking at N = 16 (model) | at most 2 |  | dB |  |  |  | not measured |
| reference spur from the detector-and-pump bench in lock, with the oscillator's gain (schematic) | at most -35 |  | dBc |  |  |  | not measured |
| N = 16, from a preset band and control voltage with a phase error: worst \|phase error\| over the last ten reference cycles (schematic) | at most 20 | 13.823 | ps | tt | 13.823 | 13.823 | met on the schematic |
| as lock_typical, at every corner (schematic) | at most 20 |  | ps |  |  |  | not measured |
| mean output frequency over the last ten reference cycles against 16 x 250 MHz (schematic) | at most 500 |  | ppm |  |  |  | not measured |
| phase-step response of the model against the transistor loop at the same corner (model and schematic) | at most 20 |  | % |  |  |  | not measured |
| cases of the self-checking bench around the model that failed (cocotb, Icarus) | at most 0 |  |  |  |  |  | not measured |
| cases run: cold start at N = 12, 14 and 16, standby and relock, loss of lock with fb lagging and with fb leading, an unreachable band search, registers | at least 8 |  |  |  |  |  | not measured |
| output bits that are X or Z after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| routed logic, slow library corner, 5 % derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| slack_hold_slow | at least 0 |  | ns |  |  |  | not measured |
| slack_setup_fast | at least 0 |  | ns |  |  |  | not measured |
| slack_hold_fast | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate that the flow applied, early and late | at least 5 |  | % |  |  |  | not measured |
| violations left by the detailed router (OpenROAD) | at most 0 |  |  |  |  |  | not measured |
| regulator, control voltage to ring supply, -3 dB, loaded by the ring: five times the widest loop bandwidth (schematic) | at least 90 | 163.77 | MHz | slow | 163.77 | 897.45 | met on the schematic |
| phase margin of the regulator's own loop, loaded by the ring (schematic) | at least 45 | 70.771 | deg | fast | 70.771 | 83.114 | met on the schematic |
| divider's highest correct input frequency over the highest the ring can reach: top band, control voltage at the pump's upper limit (schematic) | at least 10 | 150 | % | tt | 150 | 150 | met on the schematic |
| output buffer swing as a share of vdd, driving 20 fF (schematic) | at least 90 | 99.355 | % | slow | 99.355 | 100.65 | met on the schematic |
| jitter_stretch | at most 3 |  | ps |  |  |  | not measured (stretch) |
| least output duty cycle over the fixed-seed mismatch run, 15 mV sigma threshold offset (schematic) | at least 47 | 50.198 | % | tt | 50.198 | 50.198 | met on the schematic (stretch) |
| duty_high_stretch | at most 53 | 53.002 | % | tt | 53.002 | 53.002 | missed on the schematic (stretch) |
| ring woken from all nodes at 0 V, every band, fixed mismatch seeds: wakes that latched instead of oscillating (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| late flags, one decision per reference cycle, over wide, narrow and stuck pulses of both signs, held reset and wake: wrong decisions (schematic) | at most 0 |  |  |  |  |  | not measured |
| divide ratio over many cycles, N = 12, 14 and 16: miscounts (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| first fb rise after the release, less N input periods, N = 12: within one 4 GHz period (schematic) | at least -250, at most 250 | -107.15 | ps | fast | -107.15 | -85.24 | met on the schematic |
| as divider_first_edge_12, N = 14 (schematic) | at least -250, at most 250 | -107.11 | ps | fast | -107.11 | -85.02 | met on the schematic |
| as divider_first_edge_12, N = 16 (schematic) | at least -250, at most 250 | -107.1 | ps | fast | -107.1 | -84.91 | met on the schematic |

## Required tools

- `signoff`, the project's sign-off tool, on PATH: it runs every bench at the typical, slow and
  fast corners and holds each figure to the specification's locked rows
  (signoff/mulvane.limits.toml, included by signoff/mulvane.toml). Its last line is the verdict:
  only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on signoff/pending.
- ngspice 45 with the ASAP7 kit under $PDK_ROOT (BSIM-CMG through OSDI), Python 3 with NumPy,
  and pytest (.ci/run installs the Python packages).

## Two commands

    make          # the whole transistor loop at tt (signoff sim ... loop --corner tt): prints its lock figures
    make test     # the tests of the measurement and model code (pytest); .ci/run calls it

`make signoff` runs every bench at every corner (what CI runs after the tests); `make sim
BENCH=ring CORNER=slow` runs one bench at one corner.

## Where things are

analog/ (one block a file; mulvane_pll.sp wires them), benches/ (command benches that signoff
runs; benches/behavioural/ holds the behavioural loop used before the transistor blocks),
model/ (measurement code, loop arithmetic), tests/ (pytest; cases/ are inputs the project
wrote), signoff/ (configuration, locked limits, pending list), doc/ (architecture,
datasheet, loop arithmetic, review table, notes of each design failure, plots).
