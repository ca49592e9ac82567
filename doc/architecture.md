# Mulvane architecture (the project's block table)

Mulvane is a 4 GHz integer-N supply-regulated ring PLL: 250 MHz reference, N = 12/14/16,
ASAP7 LVT FinFET, 0.7 V ±5 %, -40 to 125 °C. This is the project's own copy of the block
table of the plan; where a port or a choice moved, the change and its reason are written
beside it. Figures are in doc/datasheet.md, each with the run that made it.

## Block diagram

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
   control logic rtl/mulvane_ctrl.sv (clk = ref; fb counter in the fb domain)
     -> band[2:0] nsel[1:0] reg_en ring_en buf_en cp_en preset div_run pfd_rstb    <- lup ldn fb
```

## Blocks (one file each in analog/; leaf cells listed in signoff/mulvane.toml)

| block | file | ports (order) | change from the plan, and why |
|---|---|---|---|
| bias | bias.sp | vdd vss en ib_cp ib_reg | ib_ugb removed (it had no consumer; design review, second revision): each output 10 µA at tt, ∝ 1/R (I·rfac flat), sourced into the consumer's NMOS diode |
| vmid | vmid.sp | vdd vss preset vmid | none |
| PFD | pfd.sp | vdd vss ref fb rstb up upb dn dnb lup ldn | flags defined as one decision per reference cycle: lup = up still high τw after ref, ldn = dn still high τw after fb; a stuck pulse sets its flag every cycle (second review, case 3) |
| charge pump | cp.sp | vdd vss up upb dn dnb en ib vctrl | none |
| filter | lpf.sp | vdd vss vctrl preset vmid | presetb is made inside from preset, so the top needs no gate of its own |
| regulator | reg.sp | vdd vss en ib vctrl vring | none |
| ring | ring.sp | vdd vring vss en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 | vdd and en added: en = 0 holds p0 low and n0 high, so the ring can't wake in its latched even-mode state (second review, case 1) |
| buffer | buf.sp | vdd vss en inp inn outp outn | en added (design review R14): en = 0 opens the bias resistors' switches and parks the inputs at the rails, so the buffer draws leakage only with defined outputs (outp low, outn high) |
| divide by 2 | div2.sp | vdd vss clk rstb q qb | none |
| counter | div678.sp | vdd vss clk rstb nsel1 nsel0 fb | reset state set so that the first fb rise comes about N ring periods after release (second review, case 4) |
| top | mulvane_pll.sp | vdd vss ref band2 band1 band0 nsel1 nsel0 reg_en ring_en buf_en cp_en preset div_run pfd_rstb outp outn fb lup ldn | ring_en added (see ring), buf_en added (see buffer); wiring only, .included by benches, not a listed cell |

Every local net carries {cwire} to ground; every ideal R is R·{rfac}, every ideal C is C·{cfac}.
Digital controls swing 0..vdd; in benches they and the reference come through kit inverters
from sources with real edges, and each block's bench loads it with its next stage.
