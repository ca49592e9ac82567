# The crossings: each block's shortest bench at crossed corners

Run once, outside CI: `make -j4 crossings CROSS_JOBS=1` on 9048ba7's benches (2026-12-21),
each crossing one `signoff sim` of the ring, reg, pump, buffer, divider and preset benches
with the corner's wire load (0.15 fF):

| crossing | signoff settings |
|---|---|
| cold_slow | ss devices at -40 C (0.665 V, R and C +20 %): `--corner slow --at temp=-40` |
| hot_fast_low | ff devices at 125 C and 0.665 V (R and C -20 %): `--corner fast --at temp=125 --at vdd=0.665` |
| rc_fast | ff devices (-40 C, 0.735 V) with R and C +20 %: `--corner fast --at rfac=1.2 --at cfac=1.2` |
| rc_slow | ss devices (125 C, 0.665 V) with R and C -20 %: `--corner slow --at rfac=0.8 --at cfac=0.8` |

Results (build/cross/NAME.log; the buffer's duty rows print only at tt, so they read "not
measured" here, as the bench was written):

- rc_slow: every row met. Ring top 6.18 GHz, overlap 51.8 %, largest step 6.39 %; regulator
  203 MHz, 86.2 deg; spur -97.0 dBc, no flag error; preset path 805 Ohm, settle 396 ns.
- hot_fast_low: every row met. Ring top 5.64 GHz, the least overlap of the four (19.7 %),
  step 6.02 %; regulator 293 MHz, 85.7 deg; spur -100.9 dBc; buffer standby 401 nA (row 500 nA:
  the hot leakage is the nearest any crossing comes to a row); preset path 509 Ohm.
- cold_slow: three misses.
  * band_step 8.89 % (row at most 8 %): the cold ring at slow process, ring top 4.22 GHz. The
    steps grow as the band load's fixed part weighs less (doc/notes/wire2-band-step.md, the
    same series).
  * the pump bench stopped in its standby deck ("timestep too small" at 20 ns on the reference
    driver's node) and the preset bench in its settle deck (the transient's operating point,
    then the rerun at 0.1 ns): the same numerical family as at fast, the disabled pump's and
    vmid's floating nodes at -40 C (doc/notes/preset-fast-timestep.md). No figure, so the pump
    and preset rows are not measured there.
- rc_fast: the ring's top band reaches only 3.79 GHz at the top of the control window (row
  range_high, at least 4 GHz), and its largest step is 8.03 % (row 8 %). With R and C at +20 %
  the band bank's capacitors are +20 % too, and at -40 C the ring at vring ~0.5 V is slower
  than at 125 C (the corners' "fast is cold" holds for the devices near the supply, not at the
  ring's low supply): ff at -40 C with C +20 % is the slowest ring of all the cases run, slower
  than the slow corner (4.34 GHz). Divider, pump, regulator, buffer and preset met (preset path
491 Ohm, settle 395 ns).

What the first run asked for: more range at the top (a top band that still
reaches 4 GHz with C +20 % at cold, which the band-step refit of doc/notes/wire2-band-step.md
must keep in view), and standby nodes in the pump that are held rather than floating, so that
the cold standby operating points are well posed. Each miss stays listed on signoff/pending
(key crossings) with its figure.

Ring, after the band bank's refit (doc/notes/wire2-band-step.md; Cf 0.944 fF, r = 1.067), the
ring bench alone at the two crossings that missed, 2026-12-21:

- cold_slow, `signoff sim signoff/mulvane.toml ring --corner slow --at temp=-40 --out
  /work/runs/ring/cold_slow`: band_step 6.98 % (8.89 before), range_high 4.499 GHz (4.22),
  range_low 0.972 GHz, band_overlap 175.9 %; steps 6.88 to 6.98 %; vmid 0.3913 V, band 7 at
  vmid 3.406 GHz, so N = 16 here still locks above vmid (band 7 at 0.50 V: 4.50 GHz); every
  ring row met.
- rc_fast, `signoff sim signoff/mulvane.toml ring --corner fast --at rfac=1.2 --at cfac=1.2
  --out /work/runs/ring/rc_fast`: range_high 4.001 GHz (3.79 before; met, with no margin),
  band_step 6.42 % (8.03), range_low 1.239 GHz, band_overlap 95.1 %; every ring row met.

rc_fast's top has no margin left. What more would take (scratch decks of benches/vco.py at
rc_fast, band 7 at 0.50 V, the refit's segments, 2026-12-21): Cf 0.944 / 0.70 / 0.50 fF gives
4.001 / 4.079 / 4.144 GHz. A lower Cf with the segments solved again for the same r would lift
every band by as much, band 0 at fast too (3.87 GHz at fast's vmid already, against the 3.0 GHz
of N = 12): not done.

Pump and preset at cold_slow, after the pump's standby parks (analog/cp.sp: every node of the
disabled pump that only off devices touch held at a rail by a 1-fin device on only in standby;
doc/notes/cp-standby-parks.md) and with the pump bench's standby deck on gear (trap stopped
at the bias's turn-off edge at -40 C also on the pump before the parks;
doc/notes/pump-standby-entry.md), `signoff sim signoff/mulvane.toml pump --corner slow --at
temp=-40` and the same for preset, 2026-12-21, on the pump of 09def9e (the head's devices):

- pump: spur -98.7 dBc, no flag error, Icp 32.94 / 32.25 uA up / down at 0.40 V (2.13 %),
  leak 0.390 nA, droop 0.0281 mV;
- preset: path 754.0 Ohm, settle 592.8 ns, leak 0.341 nA, droop 0.0282 mV, R open 100 %; every
  row met.

What is left of the crossings: rc_fast's top band meets range_high with no margin (4.001 GHz),
and at cold_slow N = 16 still locks above vmid (band 7 at vmid 3.406 GHz), where the loop's
gain is low; the loop and model benches were not run at any crossing.
