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

The table of the last whole sign-off run is filled in below from its spec/table.md.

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
wrote), signoff/ (configuration, locked limits, pending list), docs/ (architecture,
datasheet, loop arithmetic, review table, notes of each design failure, plots).
