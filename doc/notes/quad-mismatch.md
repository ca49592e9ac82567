# quadrature under mismatch: 8.34 degrees at the worst seed, over the 3 degree row (open)

## What was seen

Buffer bench on d1fe4db at tt (2026-12-22, `signoff sim signoff/mulvane.toml buffer --corner
tt`): the 20 fixed seeds of the duty rows (15 mV sigma delvtrand on every transistor of the
ring, regulator, bias and the four buffers; the Q buffer and the dummy drawn last, so each seed
keeps its earlier draws), 0.40 V band 3, the phase taken from 6 ns after the ring's en. I to Q
86.07 to 98.34 degrees; quad_mc_err_deg 8.34 (seed 16), against at most 3 (row
quadrature_mismatch). Seeds 1 to 4 alone: 3.93 (seed 4). Nominal 90.03 degrees.

## Where it comes from

Scratch decks of the bench's own point and seeds on d1fe4db's netlists (2026-12-22), each seed's
shifts kept on some devices only:

| seed | all | ring only | ring main inverters only | output and Q buffers only |
|---|---|---|---|---|
| 16 | 98.34 | 94.95 | 94.71 | 91.86 |
| 4 | 86.07 | 85.06 | | 91.01 |

In seed 16 the ring's cross-coupled pairs give 90.33, its forcing devices 90.02 and its band
bank (172 devices) 90.03. The ring's main inverters set most of it: in seed 16 they alone move
I to Q by 4.71 degrees, 3.6 ps of the 275.6 ps period (3.628 GHz), that is 3.6 ps between the
delays of stages 1 and 2 and those of stages 3 and 0. The output and Q buffers add 1.0 to 1.9
degrees (0.8 to 1.4 ps). The bench draws the same 15 mV on a 72- or 96-fin main device as on a
1-fin one, the specification's figure per device.

## What was tried

Nothing on the circuit in this revision beyond the decomposition above; the nominal phase is
90.03 / 89.94 / 89.81 degrees at tt / slow / fast (worst point), so the error is all mismatch.

## What would close it

A lower threshold sensitivity of the ring's stage delay (a larger threshold-free share of the
delay in Ro, which costs speed and so the bank's span; doc/notes/ring-balance.md), or a trim of
the I/Q skew (a small capacitive trim on the Q buffer's input, set once at test), or a
quadrature-correcting stage after the buffers. Each is a design of its own; none is built.
