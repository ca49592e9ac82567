# Match bench: a static phase offset of -74 ps under mismatch (seed 3)

What was seen: the match bench at tt (signoff sim signoff/mulvane.toml match --corner tt,
2026-12-21, on aa5fb58 with the secant iterated) gave static phase offsets of -1.1, +11.0,
-73.5 and +19.3 ps at seeds 1 to 4 (15 mV sigma of threshold offset on every transistor of the
detector and the pump, the same sigma for every device whatever its size). Seed 3 misses the
row match_spo (within +-50 ps). Its spur at the balance point is -62.7 dBc with 25 GHz/V (row
match_spur met) and no flag decision is wrong (row match_flags met). The first run of the bench,
with a single secant step, left seed 3 at -31.7 ps with 0.87 fC a cycle still unbalanced: the
net charge is far from linear in the offset under this mismatch, which is why the bench now
iterates.

What it is not: in seed 3's in-phase run (fb with ref, lock0) the up and dn pulses are 37.0
and 35.7 ps wide and rise 22.2 and 23.9 ps after ref (read from the run's waves), so the
detector's timing is matched to about a picosecond. The 1.5 fC a cycle that pushes the
balance out is charge, not pulse width.

Cause, found with three scratch copies of seed 3's in-phase deck (lock0, 16 cycles at tt)
that also wrote v(dm), v(su) and v(sd): with the whole draw, dm sits 213 mV above vctrl
between pulses and vctrl drifts 0.46 mV over 8 cycles; with the dummy buffer's four devices
unshifted, the same (213 mV, 0.46 mV); with the five current-setting devices unshifted (the up
and down sources, their replicas and the input diode), dm is 0.4 mV from vctrl and the drift
is gone. So it is not the buffer's offset: it is the pump's up-down current mismatch (seed 3
shifts the down sink by -37 mV and its replica by +10 mV; those devices sit near weak
inversion at Vgs ~0.37 V, where a few tens of mV move the current by tens of per cent), which
the steering sends into dm while the switches are off. The dummy buffer, a five-transistor
amplifier on a 10 uA tail, cannot carry that difference, so dm runs away from vctrl, and each
switching then shares C(su) and C(sd) times 213 mV with vctrl: about 1.5 fC a cycle, which
the loop cancels with a static offset of -74 ps.

Note on the draw: the bench gives every transistor the same 15 mV sigma whatever its size; the
pump's sources (16 and 32 fins at L = 84 nm) would by area have a few millivolts. The finding
stands as a sensitivity: the pump needs either a dummy buffer that can carry the worst
up-down difference (a class-AB output, or a larger tail), or current sources biased further
into strong inversion so that a threshold shift moves them less.

Fix (analog/cp.sp, "down-current servo"): strong inversion was not open to the sources, since
the window leaves them about 0.2 V, and a larger dummy buffer alone would only move the
mismatch from the shared charge to the pulses: with a buffer tail eight times larger (scratch
copy, DC at 0.40 V, tt) dm came within 33 mV of vctrl at seed 3, but the up current there was
52.8 uA against 21.3 uA down, and with both pulses at least the detector's 36 ps overlap wide
that alone would give about -53 ps (36 ps x (52.8 / 21.3 - 1), an estimate; not run as a
bench). So the pump now compares its real currents: between pulses both
flow through the dummy node, and dm integrates their difference; a small amplifier (2.5 uA
tail) compares dm with vctrl and charges Ct, whose voltage tg drives Ndt, a trimmed half of the
down sink (Ndn_cs 16 -> 8 fins, plus Ndt, 8 fins at L = 84 nm), until the two are equal. Its
tail runs only while up and dn are both off, so held and one-sided pulses leave the trim where
it was. The 10 uA buffer stays: it holds dm through one-sided pulses, and between pulses the
servo leaves it almost nothing to carry. In the same DC scratch runs the up and down currents
then met within 5, 7, 2 and 8 % at seeds 1 to 4 (seed 3: 53.5 against 52.5 uA, dm 8.7 mV from
vctrl).

Figures after the fix (signoff sim signoff/mulvane.toml match --corner tt, 2026-12-21; the
servo's devices sit after the others in the netlist, so seeds 1 to 4 draw the same offsets as
before for the devices that were there, and new ones for the servo's). Two runs: on 08706dd,
with the servo's tail gated off during pulses, and on 09def9e, the pump as it stands, with
the servo's output switched instead (the tail-gated cut wound its trim in long held pulses,
analog/cp.sp "down-current servo"):

| seed | offset, 08706dd | offset, 09def9e | Icp the loop sees | residual a cycle | ripple | spur (25 GHz/V) | flag errors |
|---|---|---|---|---|---|---|---|
| 1 | +1.53 ps | -8.45 ps | 33.37 uA | 0.016 fC | 2.6 uV | -77.8 dBc | 0 of 64 |
| 2 | -4.86 ps | -4.31 ps | 22.52 uA | -0.001 fC | 0.7 uV | -88.6 dBc | 0 of 64 |
| 3 | -0.85 ps | -0.10 ps | 54.81 uA | -0.000 fC | 0.3 uV | -97.5 dBc | 0 of 64 |
| 4 | +3.70 ps | +3.87 ps | 47.40 uA | 0.006 fC | 1.1 uV | -84.9 dBc | 0 of 64 |

(The columns after the offsets are 09def9e's.) Rows on 09def9e: match_spo -8.45 ps (+-50 ps),
match_spur -77.8 dBc (at most -35), match_flags 0 of 256; the bench took 1956 s of CPU on
three simulators, about 19 minutes (08706dd: -4.86 ps, -85.0 dBc, 0; 1977 s).

With doubled wire loads (signoff sim signoff/mulvane.toml match --corner tt --at
cwire=0.3e-15, 2026-12-21, on 9cc0b6e, the same pump): -10.02, -4.67, +0.15 and +5.05 ps at
seeds 1 to 4, spur at worst -77.0 dBc, no flag error in 256 checks (1239 s of CPU).

The loop's Icp still moves with the seed (22.5 to 54.8 uA): that is the bias diode's and the replica's offset on the pump's
size, which the servo does not touch (it only equalises up and down); the loop's gain spread
under mismatch is not a row here.
