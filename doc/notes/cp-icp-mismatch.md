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

Open: seed 3's -18 % takes a sink with more degeneration than vctrl = 0.30 V leaves, or fewer
devices in the chain that sets Icp (the input diode and the sink are two; the bias block's
output mirror, outside the bench's draw, is a third in silicon). The gain calibration of the
plan (design review R2), which would measure the loop's gain, would also take this spread.
