# Wake bench: CPU

Seen: the wake bench was the largest in CI: cpu_s 1710 / 1530 / 1990 s at tt / slow / fast in
the whole run on a1256b6 (5,230 s, budget 1,400 s). `signoff sim signoff/mulvane.toml wake
--corner tt` on 27cf53c (the bench as on a1256b6, two simulators at once) took 1545.6 s. Per
deck at tt (CPU of each ngspice run, machine shared with other runs):

| deck | runs | CPU each | where it went |
|---|---|---|---|
| lock point: vmid, band search, secant (vco decks) | 7 | 14 to 16 s | ~90 s |
| seeds' Newton steps (vco decks) | 5 | 15 to 17 s | ~80 s |
| standby operating points (top deck, gmin stepping) | 3 | 3.1 to 3.6 s | ~10 s |
| wake: held run (top deck, ref running, to ring_en) | 3 | not measured alone | |
| wake: edges (top deck, 29 ns at 2 ps) | 3 | 184 to 200 s | ~575 s |
| latched wakes: one run from 0 V, 48 ns at 5 ps | 12 | 34.8 s (band 0, steps proof run) | ~420 s |

Causes and fixes (benches/wake.py):
- Latched wakes: 39.5 of the 48 ns are the held ring (8000 of 9800 steps at tt, band 0), at the
  ring's 5 ps. Now two runs: the held run from 0 V at a 20 ps largest step in gear (the ring is
  held, nothing oscillates; trap stopped at 25 to 100 ps, gear at 50 ps stopped for 9 of 12
  cases at fast, 20 ps ran), then from its end state through the release at 5 ps in trap, to
  5 ns after the release, and on to the 8 ns of the row only for a ring that has not made its
  10 full-swing cycles by then (the row's count is unchanged). 9.6 + 10.7 s for band 0 at tt
  against 34.8 s for the one run (the steps proof run on 0494562: 3.23401 against 3.23396 ns).
  Every case at tt matched the one run of 27cf53c within 0.1 ps (time_ns 3.2340 / 3.0434 /
  2.8642 / 2.6955 / 2.5370 / 2.3917 / 2.2551 / 2.1265 ns, bands 0 to 7; band 3's one run had
  gone to gear after trap stopped: 2.7067 ns); at fast all twelve woke at 20 ps (band 5 ran
  again at 5 ps), the latest 2.9432 ns as in the fast run below.
- Wake held runs: ref held low (it reaches only the detector, held in reset until edge k) and
  gear from the start: 7 to 11 s each. With ref held, trap stopped in seed 12's held run at tt
  (7.5 ns, ref_b), as it did at fast before.
- Standby: the 5 and 3.3 GOhm points start from the 10 GOhm point's node voltages (.nodeset):
  0.1 s each against 3.3 s; 237.5 / 284.4 nA against 237.6 / 284.5 nA at tt.
- Not cut: the three wake transients on the top deck. A run split into stages from its end
  state matched the one run within 0.1 ps (offset 152.07 against 152.1 ps, nominal, tt), but
  a larger step bought nothing: at 4 ps on the 12 ns before the release the stage took 76 s
  against 74 s at 2 ps (4919 against 6525 steps, more iterations each) and moved the first fb
  offset by +10 ps; at 5 ps with the default chgtol it stopped at once ("timestep too small"),
  and at 2 ps with the default chgtol it saved 11 % and moved the offset by 1.7 ps. KLU and
  saving only the probes changed a 3 ns stage by under 5 %. The secant, the seeds' Newton steps
  and the frequency decks' lengths set the lock point, and so the ring's phase at the release:
  left as they were.

Runs (`signoff sim signoff/mulvane.toml wake --corner C`, two simulators at once):

| run | commit | cpu_s | rows (unlatched, count, release margin ps, offset spread ps, standby uA, vctrl leak nA) |
|---|---|---|---|
| tt, before | 27cf53c | 1545.6 | 0, 0, 99.483, 22.106, 0.143621, 0.564233 |
| tt | 5d6fafc (held at 50 ps) | 1170.3 | 0, 0, 99.475, 22.324, 0.143669, 0.56401 |
| fast | 3b491ce (held at 50 ps: 9 of 12 ran again at 5 ps) | 1543.5 | 0, 0, 106.19, 8.195, 0.0084965, 1.0957 |
| slow | 0494562 (held at 20 ps) | 947.7 | 0, 0, 89.794, 53.57, 4.52534, 0.51241 |

3,661 s over the three corners against 5,230 s on a1256b6; the budget of 1,400 s is not met.
The three wake transients took 731 / 804 / 370 s of it (tt / fast / slow) and the vco decks of
the lock point and the seeds 200 / 211 / 181 s. The same decks' CPU moved by up to 30 % with
the machine's load (top_s0 at tt: 184 s in one run, 243 s in the next): the tt run above ran
at a load of 9.5 on 8 cores. The spread at tt moved by +0.2 ps with ref held in the held runs
(nominal offset 152.13 to 152.02 ps); standby at fast by -1 % (0.008584 to 0.008497 uA), the
next points' operating points converging 0.06 % from gmin stepping's.

Proof of the held step: `MULVANE_STEPS=1 signoff sim signoff/mulvane.toml wake --corner tt`
prints steps_wake_time_ns_new / _old (band 0, nominal: two runs against the one run).

## Second round: the edge runs' chgtol, what each row reads of them

The wake's three edge runs (36.5 to 65.6 ns, 29.1 ns at 2 ps) hold every row but the standby's:
vring at ring_en (37.1 ns, no row); the release margin (dclk edges within 1 ns of div2's
internal release, 53.3 ns: half a ring period less the synchroniser's delay, 101.49 / 101.50 ps
at a 2 / 4 ps step in the first round, blind to the ring's phase); the first fb offset (57.2
ns, the ring's phase at the release after 16 ns of running from ring_en: 10 ps at 4 ps, first
round); the counts (to the third fb edge, 65.2 ns; 0.45 ns after it to the stop). The
regulator's wake is in the held run already (to 0.5 ns before ring_en, gear, 100 ps).

- Cut: the edge runs at chgtol 1e-16 (OPT_EDGE; 1e-17 before): the step at its largest
  throughout, 14,706 to 14,710 time points per case at tt against 16,054 to 16,537 (tt2 of
  the first round); at fast 15,167 against 17,836 (top_s0). The ring runs 2.2e-4 slower in
  the top deck at tt (dclk 4.0056 against 4.0065 GHz, nominal), so each case's first fb
  offset moves +2.8 to +3.4 ps, alike: the spread +0.2 ps. CPU per edge run moved less than
  the points (top_s0 at fast 264.7 s against 267.3 s; the machine's load moves a deck's CPU
  by up to 30 %).
- Not cut: the lock point and the seeds' Newton steps. Today's points sit 0.5e-4 (nominal)
  and 2.4e-4 / 2.6e-4 (seeds 11, 12) from 4 GHz, within the 1e-3 tolerance, found in 3 + 3
  / 2 decks (tt2). The offsets move 16 ps per 1e-3 of the ring's frequency (16 ns from
  ring_en to the release); a spread within 2.5 ps (2 % of its limit) needs each point within
  about 1.5e-4 of today's: any other path (fewer steps, the seeds from another slope) lands
  elsewhere within the tolerance. Shorter frequency decks move the point too: the ring is
  still settling, the first 20 cycles after SETTLE read 4.8e-4 to 1.0e-3 under the last 20
  (every vco deck of tt2).
- Not tried: the count stage (from 2.5 ns after the first fb edge, some 6 ns, a fifth of the
  run) reads only whole counts and could run from its start state at a looser tolerance; a
  4 ps largest step there bought nothing in the first round (the error sets the step).

Runs (`MULVANE_WAKE_WORKERS=1 signoff sim signoff/mulvane.toml wake --corner C`, one at a
time beside one other run; tt on 7f0d8c1, fast and slow on 7f0d8c1 with the docstrings of the
next commit):

| run | cpu_s | rows (unlatched, count, release margin ps, offset spread ps, standby uA, vctrl leak nA) |
|---|---|---|
| tt | 1121.7 | 0, 0, 99.332, 22.539, 0.143669, 0.56401 |
| fast | 1390.4 | 0, 0, 106.159, 7.727, 0.0084965, 1.09566 |
| slow | 1108.7 | 0, 0, 89.752, 53.621, 4.52534, 0.51241 |

3,621 s over the three corners (3,661 s in the first round); the budget of 1,400 s is not met.
Against the first round's runs: release margin -0.14 / -0.03 / -0.04 ps, spread +0.22 / -0.47
/ +0.05 ps (tt / fast / slow), every case's offset at fast +1.2 to +1.7 ps, at slow -0.1 ps;
time_ns, standby and leak as before. By deck (ngspice CPU): edge runs 751 s at fast, 614 s at
slow (557 s in the first round); the unchanged vco decks took 242 / 222 s (211 / 181 s in the
first round), the machine's load, not the decks. Ran beside each other, one worker each.

Proof (`MULVANE_STEPS=1 signoff sim signoff/mulvane.toml wake --corner tt` on 7f0d8c1, 628 s):
the phase-aligned wake in band 4 at vmid, edge run at chgtol 1e-16 / 1e-17: offset -212.03 /
-214.12 ps, release margin 94.164 / 94.115 ps, sample margin 18.08 / 16.35 ps, count errors 0
/ 0; the latched wake 3.23401 / 3.23396 ns as before.

Side by side on one deck (the slow run's top_s0 edge deck cut to its first 6 ns, one after the
other on an idle core): chgtol 1e-16 41.3 s, 3,032 points, 0 rejected, 9,370 iterations;
1e-17 50.1 s, 3,383 points, 212 rejected, 10,409 iterations (-17 % CPU).

## Third round: the latched wakes' held tail, and what the acceptance leaves of the rest

Seen: the whole run on 10ffef7 took 1927.5 / 1802.1 / 2255.6 s of CPU at tt / slow / fast.
Its decks by group (wall time of each ngspice run from its deck's and log's times, two
simulators a bench beside seven other benches, tt / slow / fast, s; share of the sum at tt):

| decks | runs | 10ffef7 | share (tt) |
|---|---|---|---|
| edge runs (top deck, 29.1 ns at 2 ps) | 3 | 1828 / 1733 / 2010 | 60 % |
| vco decks: lock point and seeds' Newton steps | 11 to 12 | 450 / 480 / 640 | 15 % |
| latched wakes: held run, 0 to 39.5 ns at 20 ps, gear | 12 | 336 / 343 / 369 | 11 % |
| latched wakes: after the release, 5.5 ns at 5 ps, trap | 12 | 372 / 308 / 431 | 12 % |
| top held runs (to 36.5 ns, 100 ps, gear) | 3 | 79 / 87 / 117 | 3 % |
| standby operating points, vmid | 4 | 7 / 13 / 16 | <1 % |

One deck at a time on a machine at a load of 6 to 9 on 8 cores (CPU): the first 21.25 ns
of top_s0's edge run at tt 287 s (13.5 s per ns); the latched wake of band 0 at tt, held run
17.2 s, run after the release 21.3 s (1204 points).

What the acceptance leaves: sample_margin_ps (46.9 ps at tt, no row) and
release_margin_any_ps (23.1 ps) follow the ring's phase at the release one to one, so 2 % of
them is 0.94 / 0.46 ps; the phase comes from 16 ns of ring after ring_en (16 ps per 1e-3 of
frequency, second round). Every change seen to the edge runs' numerics up to the first fb
edge moved the offsets by 3 to 10 ps (step, chgtol: rounds one and two), and the lock point
and the seeds' Newton steps set the frequency: those runs stay as they are. What is left is
the count stage after the first fb edge and the latched wakes (time_ns has no row: 2 % of it
is 65 ps; latched_cases must not move).

Cut (benches/wake.py):
- Latched wakes, held run: two runs, its wake to LATCH_WAKE = 20 ns at 20 ps as before, then
  from every node voltage there to 39.5 ns at a 200 ps largest step (LATCH_TAIL_STEP), gear,
  vring kept from 34 ns. vring at tt, band 0: 381 mV at 15 ns, 393 mV at 20 ns, 400.6 mV at
  39.5 ns, a tail that sets the step alone; the 20 ps cap held some 1000 points on it. Held run
  12 + 1 s against 17.2 s (tt, band 0). time_ns against the whole run's cases: tt band 0
  3.23406 / 3.23401 ns, band 7 seed 2 2.13409 / 2.13395 ns; fast band 7 seed 2 1.99615 /
  1.99615 ns, band 5 2.22048 / 2.22047 ns (its wake stopped at 20 ps and ran at 5 ps, as on
  10ffef7). A tail that stops runs again at the held run's step.
- Latched wakes, the run after the release: LATCH_FIRST 3.75 ns after the ring's release
  (5 ns before; 3.24 / 3.50 / 2.94 ns the latest at tt / slow / fast), on to T_AFTER from its
  end state as before when the ring has not made its 10 cycles: 4.25 ns of run against 5.5.

Tried, not taken:
- The count stage from its start state (57.75 ns, after every first fb edge; its end state
  from a binary raw file's last point; ref a clock of negative delay, as the stage may start
  in ref's high half), tt, nominal, against the edge run's 13.5 s per ns (about 106 s for
  the stage's 7.85 ns): trap at 5 ps stopped at 0.39 ns (band2_b), trap at 4 ps with chgtol
  1e-15 at 0.15 ns (ref_b); gear at 5 ps ran, 143 s (3065 points, the ring 23 ps late over
  31 cycles); trap at 2 ps with reltol 1e-2 116 s (3957 points, edges within 0.16 ps). The
  step is at its largest already and the iterations at their fewest: no gain.
- The run after the release at a 10 ps largest step: tt band 0 27.0 against 29.1 s a case,
  time +4.4 ps; band 7 seed 2 stopped in trap and ran in gear (63.9 s, +18.4 ps).
- The held run's wake to 12 ns and the split 0.1 ns before the ring's release: at fast, band
  7 seed 2's run after the release stopped in trap at 40.9 ns and ran in gear (60.6 s against
  35.2 s, +6.2 ps). The split stays 0.5 ns before the release, the wake 20 ns.
- Not tried: the top held runs as wake and tail (3 % of the bench; their end state is the
  ring's start); KLU and saving only the probes in the edge runs (under 5 % on a 3 ns stage,
  first round).

Runs (`MULVANE_WAKE_WORKERS=1 signoff sim signoff/mulvane.toml wake --corner C` on 0fb7d0c,
one after the other, the machine at a load of 6 to 9 on 8 cores):

| corner | cpu_s 10ffef7 | cpu_s 0fb7d0c | rows (unlatched, count, release margin ps, offset spread ps, standby uA, vctrl leak nA) | time_ns |
|---|---|---|---|---|
| tt | 1927.5 | 1862.1 | 0, 0, 99.332, 22.5391, 0.143669, 0.56401 | 3.24086 / 3.2409 |
| slow | 1802.1 | 1729.1 | 0, 0, 89.7524, 53.6208, 4.52534, 0.51241 | 3.50184 / 3.50194 |
| fast | 2255.6 | 2185.3 | 0, 0, 106.159, 7.72655, 0.00849653, 1.09566 | 2.9432 / 2.94303 |

Every figure but time_ns as on 10ffef7 to the last digit printed (the edge runs, the vco
decks and the standby points are the same decks); time_ns +0.04 / +0.10 / -0.17 ps at tt /
slow / fast. The latched wakes' decks: held wakes 102 / 169 s, tails 11 / 12 s, runs after
the release 136 / 226 s at slow / fast, 249 / 407 s for the 12 cases (651 / 800 s of wall on
10ffef7, two simulators beside seven benches; at fast band 5's held wake stopped at 20 ps and
ran at 5 ps, as on 10ffef7). The bench's cpu_s moved by -3.4 / -4.1 / -3.1 % only: the
unchanged decks moved with the machine's load (vco decks 406 / 466 s at slow / fast, one
simulator, against 480 / 640 s of wall on 10ffef7). 5,777 s over the three corners against
5,985 s; the budget of 1,400 s is not met, nor 40 % less: 85 / 81 % of the bench at slow /
fast is the edge runs, the vco decks and the top held runs, held where they are by the
figures that follow the ring's phase.
