# ring: the Q buffer's load taken off Cf moved the frequency at slow and fast (open)

The quadrature outputs put a second buffer input on p0/n0 (a dummy beside the output buffer)
and on p2/n2 (the Q buffer beside the divider's), and take that input's capacitance off the
fixed load Cf of those four outputs, so that the ring runs where it ran (analog/ring.sp, header).

## The buffer's input capacitance

The buffer bench's cin deck (benches/buffer.py, cin_deck): one buffer, en high, outputs into
20 fF, its inputs driven by complementary 4 GHz sines 0..0.40 V through 0 V sources; the charge
drawn over each rise of the drive over the rise. A 1 fF capacitor on a third drive reads back
1.000 fF (cin_cal_ff). Buffer bench on 41747da, 2026-12-22, `signoff sim signoff/mulvane.toml
buffer --corner C`:

| corner | cin_p_ff | cin_n_ff | over cfac |
|---|---|---|---|
| tt | 0.609 | 0.611 | 0.610 |
| slow | 0.561 | 0.564 | 0.469 |
| fast | 0.695 | 0.695 | 0.869 |

It is device capacitance (the input inverter's gate and Miller load, behind Cc = 6 fF x cfac):
it grows at fast (cold, more gain) and shrinks at slow, against cfac, which Cf follows.

## What failed

Cf = 0.944 - 0.610 = 0.334 fF x cfac on p0/n0/p2/n2 (the tt charge), ring bench at the three
corners on c59550d with this change in the working tree (not committed), 2026-12-22, against
the ring bench on c59550d itself: the frequencies at vmid moved +0.26 to +0.33 % at tt, +0.86
to +1.06 % at slow, -0.28 to -0.35 % at fast (bands 0 to 7), over the ~0.3 % the change was to
keep.

## Cause

Two parts. The input loads the ring's edge less than its whole-swing charge says: scratch decks
of benches/vco.py at tt (band 3 at vmid, 0.41149 V; c59550d's tree with the change) read
3.7532 GHz at Cf 0.38 fF and 3.7467 GHz at 0.44 fF against 3.7470 GHz before, so at tt the
input acts as 0.944 - 0.44 = 0.50 fF, 0.83 of its charge. And Cf scales with cfac while the
input does not: whatever one value of Cf x cfac is chosen, slow gets lighter and fast heavier
by about the same amount; the scratch decks at Cf 0.38 and 0.44 fF read +0.79 / +0.57 % at slow
and -0.38 / -0.51 % at fast (band 3 at vmid), a slow-to-fast spread of ~1.1 % for any value.

## Fix, and what stays open

Cf = 0.44 fF x cfac on p0/n0/p2/n2 (41747da), centred on tt. Ring bench on 41747da against
c59550d, 2026-12-22 (ring, vco.py and the buffers as in d1fe4db):

| corner | f at vmid, bands 0..7 | f_high_ghz (b7, 0.50 V) | f_low_ghz (b0, 0.30 V) |
|---|---|---|---|
| tt | -0.006 to -0.070 % | +0.10 % | -1.03 % |
| slow | +0.54 to +0.60 % | +0.62 % | +0.35 % |
| fast | -0.50 to -0.63 % | -0.45 % | -2.95 % |
| rc_fast (ff, -40 C, R and C +20 %) | -0.20 to -0.26 % | 4.0010 -> 4.0049 GHz (+0.10 %) | -1.85 % |

tt holds; the top band at rc_fast does not fall; slow and fast move about 0.55 %, over the
~0.3 % aimed at: open. Every ring row still holds with its margin (range, overlap, steps; the
datasheet's "Quadrature outputs"). The larger moves at 0.30 V (band 0) come from the buffer's
input loading the ring more at the smallest swing.

What would close it: taking off device capacitance in place of cfac-scaled capacitance, so that
what is removed tracks what the buffer adds over the corners; on p0/n0/p2/n2 the only device
load that is not needed is the off forcing dummies' (32 fins each; p0's and n0's forcing devices
themselves must stay), narrowed by what the buffer adds, with Cf kept and the bank's series
checked again. Not tried in this revision.
