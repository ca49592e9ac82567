# cp: the loop's Icp moved by a third under mismatch

What failed: the match bench at tt (signoff sim signoff/mulvane.toml match --corner tt,
2026-12-21, on 09def9e; design review R24) gave the Icp that the loop sees (the slope of the
net charge a cycle in the fb offset) as 33.4 / 22.5 / 54.8 / 47.4 uA at seeds 1 to 4 against
40.6 uA nominal (-45 % at seed 2). The loop's bandwidth scales with Icp and no row judged it.

Where it came from, found with scratch DC decks (operating point at tt, vctrl held at 0.40 V,
up held on, the bias block and the pump of 590417a, each seed's draw of the match bench
applied to one group of devices at a time; 2026-12-22). The up current with no offsets was
40.65 uA; with the offsets of

| group | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| all devices of detector and pump | 33.11 | 22.11 | 53.51 | 45.70 |
| input diode Nb_d and replica sink Nrn_cs only | 24.79 | 22.09 | 44.69 | 48.63 |
| up source Nup_cs and replica source Nrp_cs only | 51.61 | 40.50 | 49.51 | 37.45 |
| replica amplifier (4 devices) only | 40.27 | 40.88 | 40.71 | 41.08 |
| replica switches only | 40.73 | 40.72 | 40.33 | 40.64 |
| detector only | 40.65 | 40.65 | 40.65 | 40.65 |
| every other pump device | 40.62 | 40.59 | 40.59 | 40.67 |

So the current-setting mirrors set it, two pairs of devices near weak inversion (gm/I ~14 /V):
an NMOS pair (Nb_d, Nrn_cs) and a PMOS pair (Nrp_cs, Nup_cs) in series. The offset of a
mirror moves its output by (dVt(in) - dVt(out)) / Veff, Veff = I/gm + I R of the output; with
15 mV on each device and Veff ~0.07 V that is ~30 % a pair.

Fix (analog/cp.sp): one pair, degenerated. The down sink Ndn_cs (now the whole 40 uA) and
the replica sink take their gate at ib, which flows through Rb (15 kOhm x rfac) into the
diode: ib x Rb ~0.155 V above it; their sources carry Rdn and Rrn. The down sink's drain sits
at vctrl less the down switch's drop, so the degeneration is held to what the sink keeps at
vctrl = 0.30 V: the down switches went from 6 to 12 fins (drop ~30 mV there), leaving the sink
~0.1 V of Vds. The up source can't be degenerated (the window's top leaves it ~0.13 V at
slow), so the servo, which compares the real up and down currents on the dummy node, now
trims the up side (Nut, a PMOS half of the up source, gate tg; Ct to vdd) and the down sink is
the reference. The PMOS pair's offsets then only move the trim.

The degeneration was chosen with the same kind of DC decks, on the pump as committed in
26ac04a with Rb varied (servo at its balance with up and dn off, then up or dn on with tg
held there; nominal at three corners and seeds 1 to 4 at tt; 2026-12-22):

| Rb | nominal dn, uA (tt / slow / fast) | up at seeds 1 to 4, % from nominal |
|---|---|---|
| 12 kOhm | 41.82 / 32.55 / 54.36 | +4.9 / -9.2 / -21.0 / +9.5 |
| 15 kOhm | 41.07 / 31.61 / 53.84 | +6.1 / -6.7 / -18.4 / +6.2 |
| 20 kOhm | 39.29 / 29.74 / 52.39 | +7.7 / -3.4 / -15.3 / +2.2 |

(Rdn = Rb / 4.6 in all three.) A larger Rb helps the worst seed little and costs the slow
corner's Icp: ib x Rb lifts the pump's ib pin to ~0.5 V, and the bias block's PMOS output,
at the lower drain voltage, loses 4 % (tt) and 6 % (slow) of its current at 10 kOhm, 12 %
and 17 % at 20 kOhm (the same decks with Rdn = Rb / 4). At 15 kOhm Rdn is Rb / 4.6 rather than Rb / 4, which restores Icp at tt
(41.0 uA against 40.6 before); slow keeps 4 % less (31.5 against 32.8 uA, pump bench on
26ac04a).

What is left, and why it stays: seed 3 draws -37 mV on the down sink and +3 mV on the diode;
with Veff ~0.2 V that is ~-18 %, and no sink on this supply has more room at vctrl = 0.30 V.
The rest of the spread is the servo's residual (the buffer's offset against the servo's): in
the DC decks at 15 kOhm up and dn part by +12 % at seed 1 and -9 % at seed 4, which the loop
sees since its Icp is the up current.
The row match_icp_spread judges the spread (at most 10 %: the bandwidth row's 3 : 1 less the
corners' nominal 2.36 : 1, about a centred loop). The match bench at tt (signoff sim
signoff/mulvane.toml match --corner tt with MULVANE_WORKERS=2, on b76fce4, 2026-12-22, 900.1 s
of CPU): the loop's Icp 42.66 uA with no offsets, 45.01 / 39.87 / 34.85 / 45.90 uA at seeds 1
to 4, so +5.5 / -6.5 / -18.3 / +7.6 %: icp_spread_pct 18.3, the row missed by seed 3 alone.
The other rows held: static phase offset -8.75 / -3.98 / -0.16 / +3.55 ps, spur -77.3 dBc at
worst, no flag error in 256 checks.

Open after the first attempt: seed 3's -18 % takes a sink with more degeneration than vctrl =
0.30 V leaves, or fewer devices in the chain that sets Icp (the input diode and the sink are
two; the bias block's output mirror, outside the bench's draw, is a third in silicon). The
gain calibration of the plan (design review R2), which would measure the loop's gain, would
also take this spread. Attempts 2 to 5 below took both mends as far as they go.

## Attempts 2 to 5 (2026-12-22)

Scratch decks as above: the bias block and the pump at one corner, vctrl held, up = dn = 0,
en = 1, operating point with the servo at its balance (its integrator open at DC), the match
bench's draw of each seed applied to the pump's devices (`alter` of delvtrand, the bench's own
mismatch()); the figure is the up current (Nup_cs + Nut), which is the loop's Icp. On the
adopted pump (82412c2) these decks give 41.13 uA at tt and +3.6 / -7.5 / -18.3 / +6.8 % at
seeds 1 to 4, against +5.5 / -6.5 / -18.3 / +7.6 % from the match bench: close enough to rank
changes. Two more kinds of deck: one device at a time given +15 mV (the sensitivity of Icp to
each device, and their root sum of squares, a linear sigma), and seeds 1 to 40 (the sampled
sigma, and how many of the 40 pass 10 %). The four seeds of the row are a small sample; the
forty say whether a change narrows the spread or only moves the four.

Where the spread comes from on the adopted pump (tt, 0.40 V; Icp per +15 mV on one device):

| device | Icp | what it is |
|---|---|---|
| Ndn_cs | +6.85 % | the down sink (Veff = I R + I / gm ~0.22 V) |
| Nb_d | -5.78 % | the input diode |
| Nt1, Nt2 | -/+4.45 % | the servo's pair |
| Nb1, Nb2 | -/+4.2 % | the buffer's pair |
| Nb3, Nb4, Nt3, Nt4 | 1.9 to 2.4 % each | the two amplifiers' mirror loads |
| all others | under 0.15 % each | |

Linear sigma 13.1 % (the down sink's current alone 9.0 %); sampled over 40 seeds 10.8 %, and
16 of the 40 seeds over 10 %. Half of it is not the sink at all: the buffer holds dm at its own
offset from vctrl and the servo holds dm at the servo's, so the buffer carries gm x (Vos(buffer)
- Vos(servo)) and up parts from dn by that (the note's "servo's residual"). Seed 3 is the sink's
alone: -37.4 mV on Ndn_cs (2.5 sigma), +3.4 mV on Nb_d.

Attempt 2: no buffer on dm (Nb1 to Nb4, its tail Nb_t and its two parks removed); the servo
becomes a PI (Rz = 50 kOhm in series with Ct), since dm alone is now an integrator. Up equals
dn at balance by dm's charge: the servo's and buffer's rows of the table drop to 0.22 % and
less. Scratch decks at tt, 0.40 V: nominal 41.08 uA (unchanged at slow and fast: 31.63 /
53.84 uA); seeds 1 to 4 -5.1 / -11.7 / -18.4 / +16.1 %; 40 seeds: sigma 9.6 %, 17 over 10 %.
Dropped alone: the residual was as large as the sink's share, but at seeds 1 and 4 it had
cancelled part of the sink's; without it seed 4 shows the sink's +16 %, and seed 3 is the
sink's -18 % either way.

Attempt 3: more degeneration. The bound is the sink's drain: at vctrl = 0.30 V it sits at
0.30 V less the down switch's drop, and the sink needs some tens of mV of Vds. What moved, each
in scratch decks (tt / slow / fast, vctrl 0.30 / 0.40 / 0.50 V, and the seeds at tt):
- down switches 12 -> 24 fins (Nrn_sw 3 -> 6): drop at 0.30 V 31 -> 16 mV;
- sink and diode 16 / 4 -> 64 / 16 fins (replica sink 32, the tails' fins scaled to keep
  their currents): lower Vgs, so that more of the gate's height goes to I R. Alone it made
  things worse (+7.8 % a 15 mV on the sink): the diode sat lower too and the ib pin fell to
  0.44 V; Rb has to rise with it;
- Rb and Rdn raised together (Rrn = 2 Rdn):

| Rb / Rdn, kOhm (with the two above) | Icp at 0.40 V, uA tt / slow / fast | Icp at 0.30 V against 0.40 V, tt / slow | sink Vds at 0.30 V, slow | sink, diode per 15 mV | seeds 1 to 4 at tt, % | 40 seeds: sigma, over 10 % |
|---|---|---|---|---|---|---|
| 15 / 3.26 (adopted) | 41.13 / 31.63 / 53.87 | -3.4 / -4.3 % | 144 mV | +6.85 / -5.78 % | +3.6 / -7.5 / -18.3 / +6.8 | 10.8 %, 16 |
| 21 / 5.0 | 39.96 / 31.88 / 51.41 | -2.6 / -3.5 % | 94 mV | +5.95 / .. | +3.2 / -7.6 / -16.0 / +2.5 | 10.3 %, 18 |
| 25 / 5.8 | 39.47 / 31.15 / 51.34 | -3.8 / -4.8 % | 73 mV | +5.23 / -4.19 % | +4.1 / -5.6 / -14.1 / +0.1 | 9.6 %, 16 |
| 25 / 5.5 | 41.26 / 32.48 / 53.75 | -3.8 / -4.7 % | 74 mV | +5.26 / .. | +3.8 / -5.7 / -14.1 / +0.6 | 9.4 %, 15 |
| 30 / 6.6 | 39.16 / 30.54 / 51.68 | -6.6 / -6.8 % | .. | .. | .. | .. |

(".." : not run.)

At 30 kOhm the sink runs out of drain voltage at the window's bottom (Icp 7 % down at 0.30 V)
and slow's Icp falls: dropped. 25 / 5.5 kOhm keeps Icp at every corner (slow +2.6 %) and takes
the sink from 6.85 to 5.3 % a 15 mV: seed 3 to about -14 %. Dropped alone: with the buffer's
residual still there the sigma moves only from 10.8 to 9.4 % over 40 seeds (the residual is
half of it), and the four seeds give +3.8 / -5.7 / -14.1 / +0.6 %.

Attempt 4: both (analog/cp.sp as committed in 6a1d8a1): no buffer, the servo a PI with Rz =
100 kOhm x rfac, Cdm 0.5 pF, Ct 1 pF; sink and diode 64 / 16 fins, Rb 25 kOhm, Rdn 5.5 kOhm,
24-fin down switches. Step decks (the pump and bias at 0.40 V, up = dn = 0, 4 uA into dm for
30 ns): dm's peak from its balance 4.8 / 11.0 / 3.0 mV at tt / slow / fast, and 100 ns after
the step 0.4 / 0.9 / 0.2 mV (with the buffer: 21.1 / 29.7 / 14.0 mV and 0.0 / 1.3 / 0.0 mV;
at Rz = 50 kOhm the peak was 8.0 / 18.2 / 4.0 mV). Scratch decks: nominal at 0.30 / 0.40 /
0.50 V 39.86 / 41.20 / 41.40 uA (tt), 31.16 / 32.46 / 32.67 (slow), 52.18 / 53.71 / 53.95
(fast); linear sigma 6.6 % (sink +5.32 %,
diode -3.95 % a 15 mV, every other device under 0.2 %); seeds 1 to 4 at tt -3.6 / -8.2 /
-14.2 / +11.9 %; 40 seeds: sigma 7.2 %, 7 over 10 % (16 on the adopted pump). The removed
devices shift the bench's draw for every device after them (the servo's among them); the
sink's and the diode's draws are the same. By corner (0.40 V, seeds 1 to 4, %):

| corner | adopted pump (82412c2) | attempt 4 |
|---|---|---|
| tt | +3.6 / -7.5 / -18.3 / +6.8 | -3.6 / -8.2 / -14.2 / +11.9 |
| slow | +3.0 / -5.5 / -17.3 / +7.4 | -3.1 / -7.2 / -14.0 / +11.0 |
| fast | +3.8 / -8.9 / -19.0 / +6.0 | -4.0 / -9.1 / -14.2 / +12.6 |

The real benches on 6a1d8a1 (2026-12-22):
- match bench at tt (`signoff sim signoff/mulvane.toml match --corner tt`, MULVANE_WORKERS=2,
  1043 s of CPU): the loop's Icp 41.69 uA with no offsets, 41.09 / 38.51 / 36.42 / 46.71 uA at
  seeds 1 to 4: -1.4 / -7.6 / -12.6 / +12.0 %, icp_spread_pct 12.64 (18.3 on the adopted pump):
  missed. The other match rows met: static phase offset -4.97 / -0.32 / -2.27 / +0.64 ps (worst
  -8.75 before), spur -83.0 dBc at worst, no flag error in 256 checks.
- pump bench at tt, slow, fast (`signoff sim signoff/mulvane.toml pump --corner tt,slow,fast
  -j 2`; 618.7 / 600.8 / 680.2 s of CPU): every pump row met: spur -91.5 / -95.9 /
  -88.1 dBc at tt / slow / fast (-95.4 / -103.0 / -88.7 before), flag errors 0 of 64 at each.
  Icp up / dn at 0.40 V 41.01 / 41.19, 32.16 / 32.41, 53.44 / 53.69 uA (40.99 / 41.07, 31.41 /
  31.61, 53.68 / 53.83 before: +0.0 / +2.4 / -0.4 %, under the 3 % that would call for the model
  bench, so it was not run); Icp x R 79.2 / 74.7 / 82.6 mV; standby leakage 0.59 / 0.90 /
  0.75 nA, droop 0.058 / 0.074 / 0.091 mV; the wake (R23) back within 5 % in 12.1 / 9.5 ns (tt),
  56.6 / 57.1 ns (slow), 8.5 / 6.7 ns (fast), up / dn (20.1 / 12.7, 87.6 / 33.1, 16.2 / 8.2 ns
  before); held-ramp mismatch 4.6 / 12.7 / 2.6 %.

Kept or dropped: every other row held and Icp stayed within 3 % at each corner, but
match_icp_spread stays missed (12.6 % against 10 %), so the pump stays as it was (analog/cp.sp
of 82412c2, restored in d2a0c42). 6a1d8a1 is the record of the candidate: it takes the spread's
sigma from ~11 to ~7 % and the worst of the four seeds from 18.3 to 12.6 %, with every row it
touches met on the runs above.

Attempt 5: attempt 4 with more degeneration still, paid for at the window's bottom: Rb 30
kOhm, Rdn 6.2 kOhm (Rrn 12.4 kOhm), down switches 48 fins (Nrn_sw 12), the rest as attempt 4
(a scratch copy of the pump; not committed). Scratch decks: nominal at 0.30 / 0.40 V 39.21 /
41.36 uA (tt), 30.56 / 32.28 (slow), 51.54 / 54.66 (fast): Icp at 0.30 V is 5.2 / 5.3 / 5.7 %
under its value at 0.40 V (3.4 / 4.3 / 2.4 % on the adopted pump), the sink keeping 49 mV of
Vds there at tt; sink +4.73 %, diode -2.96 % a 15 mV, linear sigma 5.6 %; seeds 1 to 4 at tt
-2.6 / -6.0 / -12.5 / +9.7 %; 40 seeds: sigma 6.1 %, 4 over 10 %. The match bench's own decks
(benches/match.py's nominal() and one_seed() on the scratch copy at tt, outside signoff, two
simulators at once; the same functions reproduce the adopted pump's seed 3 to 34.85 uA;
2026-12-22): the loop's Icp 42.45 uA with no offsets, 42.03 / 39.97 / 37.77 / 46.64 uA at
seeds 1 to 4, -1.0 / -5.8 / -11.0 / +9.9 %: 11.0 %, still missed; static phase offset -6.79 /
-1.64 / -3.85 / -1.53 ps, spur -75.8 dBc at worst, no flag error in 256 checks. The pump bench
was not run on it. Dropped: the row is still missed, and each further step of Rb / Rdn takes
about half a point off seed 3 for about a point of Icp at 0.30 V (scratch decks at 32 / 6.5
kOhm: seed 3 -12.0 %, Icp at 0.30 V 6.4 / 6.2 / 7.5 % under 0.40 V; at 35 / 7.2 kOhm: -11.3 %,
8.2 / 7.5 / 10.1 % under, and slow's Icp at 0.40 V 4 % down). A pump whose Icp falls by the
spread it removes, where the loop locks low in the window, has not narrowed the loop's
bandwidth.

## Why the row is out of this pump's reach

With the buffer gone what is left is two devices, the sink and the diode, each drawn at
15 mV whatever its size (the bench's sigma is per device, not per area), against the sink's
Veff: +5.32 % a 15 mV on the sink is Veff = 0.28 V, and the diode counts 0.74 of the sink.
Seed 3 draws -37.4 mV on the sink and +3.4 mV on the diode: under 10 % it needs Veff above
0.40 V; seed 4 draws +20.6 mV on the sink and -19.7 mV on the diode (both raise Icp): above
0.35 V. The sink's drain has 0.284 V at vctrl = 0.30 V with 24-fin switches (0.269 V before),
and Veff = I R + I / gm cannot pass what is left after its Vds (65 mV there) by more than
I / gm (~0.06 V): ~0.28 V is what a sink at the bottom of the window holds with its Icp there
within ~4 % of mid-window; attempt 5 took 0.32 V (+4.73 % a 15 mV) and 5 to 6 % of Icp at
0.30 V for 11.0 %. A sink regulated by an amplifier (Icp = V / Rdn) trades the sink's and
the diode's Vt for the amplifier's offset, two or more devices over the same ~0.22 V: no
better (an estimate; not built). Two ways that would pass the bench
without helping in silicon were not taken: splitting the sink and the diode into parallel
instances (each instance draws its own 15 mV, so the bench's spread falls by sqrt(n) while in
silicon the area, and so the mismatch, is the same), and taking the sink's gate from the bias
block (outside the bench's draw: the mismatch moves there, it does not go). The bias block's
output mirror already adds to Icp's spread in silicon and is not in the draw.
What would take the spread is the gain calibration of the plan (design review R2), which
measures the loop's gain and so its Icp.
