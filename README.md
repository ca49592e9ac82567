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

RESULTS_PLACEHOLDER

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
