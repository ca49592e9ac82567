# buffer bench: the I/Q phase read in the buffers' bias transient (fixed)

## What was seen

The buffer bench on 41747da (2026-12-22, `signoff sim signoff/mulvane.toml buffer --corner C`)
took the I/Q phase over the same cycles as the duty: from 1.5 ns after the ring's en, 20
cycles. outq's rising crossing behind outp's, degrees:

| corner | 0.30 V band 0 | 0.40 V band 3 | 0.50 V band 7 | quad_err_deg |
|---|---|---|---|---|
| tt | 89.831 | 89.769 | 89.623 | 0.378 |
| slow | 89.722 | 89.179 | 88.896 | 1.104 |
| fast | 89.959 | 89.799 | 89.767 | 0.233 |

Inside the 2 degree row, but a steady error of a symmetric circuit should be near zero: the
ring with its four buffers is the same under a turn of two stages (p0 -> p2 -> n0 -> n2), which
takes the output buffer onto the Q buffer.

## Where it came from (scratch decks of benches/vco.py on 41747da's netlists)

- Not the time step: tt, 0.50 V band 7, 5 ps and 1 ps largest step: 89.622 and 89.590 degrees;
  the ring itself, p0 to p2 at their mean level, 90.088 and 90.043.
- Not the divider buffer's lighter load: 20 fF on dclk/dclkb in place of 2 fF, 89.610.
- Not the ring's forcing devices (p0/n0's gates on the enable nets, p2/n2's dummies on the
  rails): p2/n2's dummies on the enable nets as well, slow, band 7: 88.874 (88.896 before).
- Not the buffer's park devices (an NMOS on xp, a PMOS on xn, which leak the other way at
  125 C): an off device of the other type added on each x node, slow, band 7: 88.911.
- The single-ended pairs split about 90: tt, band 7, outp to outq 89.622 and outn to outqn
  90.349; the differential ring (p0 - n0 to p2 - n2) 90.107. At slow the buffers' x nodes sat
  at different levels (xp 0.359 / 0.364 V, xn 0.327 / 0.316 V in the output / Q buffer).
- A 16 ns run at slow, the phase over 5 ns windows from the ring's start:

| window (ns) | band 7: outp to outq / outn to outqn | band 3 |
|---|---|---|
| 1.6 to 6.6 | 88.756 / 90.991 | 88.511 / 90.839 |
| 4 to 9 | 89.889 / 90.132 | 89.835 / 90.107 |
| 6 to 11 | 90.007 / 90.043 | 89.938 / 90.041 |
| 8 to 13 | 90.037 / 90.036 | 89.960 / 90.030 |
| 11 to 16 | 90.039 / 90.033 | 89.964 / 90.028 |

## Cause

The ring starts from its held state (p0 and p2 low, n0 and n2 high), so each buffer's
AC-coupled inputs start about half the ring's swing off their switching points and come back
through Rf, with Rf (Cc + Cin) about 1.3 ns at tt and 1.9 ns at slow. While they do, each side's
input inverter switches early or late by a different amount in each buffer, which skews outp
against outq one way and outn against outqn the other. The duty row allows for this (its
buffer_recover row waits for the duty to settle within 2 %); the phase needs more time.

## Fix

benches/buffer.py takes the phase over 12 cycles from 6 ns after the ring's en (Q_SETTLE), the
run lengthened to hold them; swing and duty keep their window and cycles, so their figures do
not move. The slow windows above put the remaining drift under 0.05 degrees. The link samples
only after lock, tens of nanoseconds after the buffers are released; the first nanoseconds
after a wake carry the larger skew of the first row of the table (up to 1.5 degrees at slow).
