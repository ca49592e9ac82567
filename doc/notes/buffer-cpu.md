# buffer bench: CPU

## What was seen

The whole run of .ci/run on 10ffef7 (8 benches at once): cpu_s 1009.4 / 218.0 / 301.5 at tt /
slow / fast, against a budget of 700 s over the three corners. tt is four times the others
because only tt runs the 20 fixed mismatch seeds (rows duty_low_stretch, duty_high_stretch,
quadrature_mismatch): 20 decks of 10.67 ns each on top of the ten decks every corner runs.

Each deck's time, `signoff sim signoff/mulvane.toml buffer --corner tt` on 0c4a69a (one thread,
machine load 6 to 9; the seeds' run stopped after seed 5):

| deck | ns run | time points | s |
|---|---|---|---|
| 0.30 V band 0 (swing, phase) | 19.6 | 4,119 | 54 |
| 0.40 V band 3 (swing, duty, phase) | 11.5 | 2,561 | 44 |
| 0.50 V band 7 (swing, phase) | 9.475 | 2,233 | 49 |
| input capacitance | 3.0 | 2,408 | 2 |
| standby, held and off | 2.0 each | 108 each | 3 each |
| recovery, with ring en, 0.30 / 0.40 / 0.50 V | 12.1 each | 2,545 / 2,693 / 2,854 | 37 / 50 / 59 |
| recovery, after ring en, 0.30 V | 17.1 | 3,553 | 45 |
| each mismatch seed (tt only) | 10.67 | 2,360 to 2,440 | 34 to 53 |

The step sits at its 5 ps largest nearly throughout (4.4 ps mean in a seed). Each seed's
operating point takes dynamic gmin stepping: 7.8 s of a seed's 54.5 s (scratch copy of seed 15),
against 1.4 s for the nominal deck.

What a seed's deck simulates beyond what its figures read (the whole run's waves of 10ffef7):
the duty reads outp from 1.6 ns to 10.6 ns (33 cycles: the window is 22.5 cycles of the 2.5 GHz
guess while the seeds run 3.28 to 4.10 GHz), the phase 12 cycles from 6.1 ns (the 13th edge at
9.16 to 9.89 ns); the run ends at 10.67 ns, 0.07 ns past the duty window. The first 6 ns are the
buffers' bias settling from the held start, which the phase needs: taken from 5.1 ns it moves up
to +0.05 degrees, from 4.1 ns +0.16; over 8 cycles in place of 12 up to 0.032. The duty drifts
with the same settling: from 1.6 to 7.4 ns it reads up to +0.26 % over the present window, from
6.1 to 9.6 ns up to -0.45 %. So a seed holds no run that no figure reads; its cost is the time
points of a 5 ps step at reltol 1e-4 and its operating point.

## Cuts (the buffer bench)

- Recoveries 8 ns after buf_en's source edge with a 4 ns steady tail (12 and 5 ns before): the
  records of the whole run cut at 8 / 4 ns give the same recovery in all 12 cases (four cases,
  three corners) and the steady duty within 0.16 points of a per cent; at 7 ns slow's "after"
  case moves.
- The recoveries run first; each one's steady tail gives the ring's frequency at its point, and
  each point's phase run is sized for 0.9 of it (the 2.5 / 1.0 / 4.0 GHz guess before), run
  again sized by the guess if it holds too few cycles (none did). The duty window of the
  0.40 V point is as before. 0.30 V: 19.6 ns to 14.6 / 13.1 / 12.6 ns at tt / slow / fast;
  0.50 V: 9.475 ns to 8.89 / 9.28 / 7.43 ns.
- With fast devices the phase over 6 cycles (12 at tt and slow): at fast the bias has settled
  by 6 ns, and on the whole run's waves 6 cycles read the 12-cycle phase within 0.002 degrees
  at the three points (at tt up to 0.034, at slow 0.08: they keep 12).
- reltol 1e-3 at tt for the recoveries, the 0.30 V and 0.40 V points and the seeds (the vco
  deck's 1e-4 elsewhere). Back-to-back scratch copies at tt: the 0.40 V point 25.4 s against
  32.8 and 38.8 s, phase +0.007 degrees, duty +0.0004 %; seed 15 37.8 s against 54.5 s, phase
  -0.0015 degrees, duty -0.023 %. Over the whole bench the 20 seeds' phases moved -0.079 to
  +0.113 degrees each (seeds 8 and 7) and their duties -0.030 to +0.022 %: quad_mc_err_deg
  (seed 15) -0.0014, quad_mc_min_deg (seed 18) -0.060, quad_mc_max_deg -0.0015 degrees.
- The seeds' operating points start from the nominal deck's (.nodeset; the 0.40 V point writes
  its operating point before its transient): 2.85 s against 7.8 s for seed 15, every node within
  1.4 uV of the point found without it.
- With slow devices the 0.30 V decks (the point and both recoveries there; the ring at 2.15
  GHz) at an 8 ps largest step, 58 steps a cycle; a deck that stops runs again at 5 ps.
  Scratch copies at slow: 24.2 / 19.8 / 22.4 s against 37.8 / 24.5 / 37.4 s, phase 90.0944
  against 90.1057 degrees, recoveries 2.852 / 3.635 ns against 2.850 / 3.629.

## Tried and not taken

- reltol 1e-3 at slow: no saving (the 0.40 V point 33.3 s against 32.0 s at 1e-4, back to back)
  and the phase at 0.40 V +0.079 degrees (90.1663 against 90.0873), over the 0.04 that 2 % of
  the quadrature row allows. At fast 1e-3 stops ("timestep too small" on en_b at 6.6 ns, the
  0.40 V point; note "ring benches: Timestep too small at fast").
- reltol 1e-3 for the 0.50 V band 7 phase run at tt: the phase moved 0.035 degrees (90.0447
  against 90.0797), quad_err_deg with it; it keeps 1e-4.
- A shorter bias settle before the phase, or fewer phase cycles, at tt and slow: see above (up
  to 0.16 and 0.08 degrees).
- itl1 = 500 for the seeds' operating points: 9.1 s, still by gmin stepping.
- An 8 ps largest step at fast (0.30 V decks): the point's deck stops ("timestep too small").

## Runs

`signoff sim signoff/mulvane.toml buffer --corner C` on e9320bd, one at a time on a machine at a
load of 6 to 9 (the same decks at fast read 257.7 s on d54898a and 296.1 s here: the load moves
cpu_s by some 15 %; the time points do not move). Before: the whole run on 10ffef7.

| corner | cpu_s before | cpu_s after | time points before / after | seeds (s) |
|---|---|---|---|---|
| tt | 1009.4 | 773.2 | 71,434 / 60,295 | 569.6 of 768.4 in cpu.txt |
| slow | 218.0 | 209.5 | 21,662 / 14,657 | - |
| fast | 301.5 | 296.1 | 24,968 / 18,823 | - |

1278.8 s over the three corners (1528.9 before); the budget of 700 s is not met. At tt the points
fall 16 % and each seed's point costs less (reltol); at slow and fast the points fall 32 and 25 %.

Figures, before -> after (only those that moved; every other figure as before to the printed
digits; tolerance 2 % of the row's limit):

| figure | tt | slow | fast |
|---|---|---|---|
| quad_b0_deg | 90.0166 -> 90.0184 | 90.1057 -> 90.0944 | 89.9936 -> 89.9930 |
| quad_b3_deg | 90.0205 -> 90.0275 | | 89.7378 -> 89.7384 |
| quad_b7_deg | | | 90.1632 -> 90.1646 |
| quad_err_deg | | | 0.262223 -> 0.261649 |
| duty_nom_pct | 50.2586 -> 50.2590 | | |
| recover_ns | 1.92229 -> 1.92324 | 3.62903 -> 3.63515 | |
| duty_min_pct | 48.7341 -> 48.7310 | - | - |
| duty_max_pct | 51.325 -> 51.311 | - | - |
| quad_mc_min_deg | 84.8422 -> 84.7826 | - | - |
| quad_mc_max_deg | 96.3936 -> 96.3921 | - | - |
| quad_mc_err_deg | 6.39356 -> 6.39214 (row missed, as before) | - | - |

Every row keeps its pass or miss; mc_seeds 20.
