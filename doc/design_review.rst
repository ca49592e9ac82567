Mulvane review table
====================

Each finding of the design review of the plan (R1 to R10), each case of the second review of the
plan (cases 1 to 4), each finding of the review of the first loop (R11 to R19) and of the
wire-load sweep, the crossings, the reruns after their mends and the later modes (R20 to R32), and
each finding of the review of the built specification (R33 to R44) and of the review of the
delay cell (R45 to R55), and the project's own (P1), with its failing case, its severity, the
fix in the design, and the test or run that shows it closed.
Figures name their run: ``signoff sim signoff/mulvane.toml BENCH --corner C`` (schematic, or
model where the row says so) unless stated; "CI" is the whole sign-off run of ``.ci/run``
named in the README. A finding whose showing run has not passed is open, and its row or part is
on signoff/pending.

Severity: *high*, the loop fails a binding row or can't lock or start; *medium*, a row loses
its margin or a figure can't be trusted; *low*, cost or budget.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 22 6 26 36

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by, and status
   * - R1 bandwidth and peaking judged on the wrong quantity
     - the first cut gave 17.6 MHz and 2.4 dB peaking at tt by arithmetic (ζ = 1, C2 = C1/12,
       a 90 MHz regulator pole)
     - high
     - filter sized on the closed-loop -3 dB bandwidth and peaking: ζ ≈ 1.5, C2 = C1/40,
       regulator pole 320 MHz at tt (doc/loop.md)
     - the model bench's bw_mhz and peaking_db, worst over every reachable band and lock
       point, offset included (rows bandwidth, peaking): 8.59 to 16.07 MHz, 0.84 dB at tt;
       6.48 MHz, 0.80 dB at slow (CI run of the README); closed
   * - R2 spreads multiply past the bandwidth window
     - Kvco ±30 %, Icp ±20 %, R ±20 % span 4.2:1 against the row's 3:1
     - high
     - resistor-referenced bias, Icp ∝ 1/R (Icp·R flat); even band steps keep the lock point
       near vmid (R11)
     - the model bench's bandwidth over the reachable bands: within 6 to 18 MHz at every
       corner run, but 6.48 to 16.07 MHz, outside the plan's 7.2 to 14.4 MHz aim (slow band 7 at
       6.0 GHz/V; tt and fast with the -25 mV offset at 13.5 GHz/V): rows met, margin open; the
       gain calibration the plan keeps for this (doc/model.md) is not built. With the wire
       doubled (make wire2 on 77c05af) the -25 mV offset at tt takes band 7, locking at
       0.392 V with 14.77 GHz/V: 17.57 MHz, 7.2 % of margin; centred by the filter's trim
       (R26): 6.66 to 17.31 MHz over corners and wire loads, about 11 % at each end
   * - R3 jitter budget too low for the resistor and the regulator
     - 4.8 kΩ at 125 °C into 10 GHz/V alone gives 1.8 ps; the RSS reached 3.2 to 4 ps
     - medium
     - Icp 40 µA, R 2.0 kΩ (now 1.975 kΩ, R26), C1 100 pF; regulator noise ≤ 7 nV/√Hz at slow
     - reg bench noise_nv_rthz at 10 MHz (5.97 nV/√Hz at slow on the width-scaled ring); the
       model's jitter by source at slow (row jitter, rj_ps 3.03 ps in the CI run): filter R
       1.02 ps and regulator 0.85 ps in the same run (ring 2.72 ps; doc/jitter.md); closed
   * - R4 the detector holds a stale up while the divider is stopped
     - every search trial reads "too slow"; 100 fC into the filter at wake
     - high
     - PFD reset input pfd_rstb, released with div_run on one ref edge; cp_en after the first
       comparison; asynchronous reset on both dividers
     - pump bench flag_errors (row pfd_flags); the logic bench's cold-start cases recompute
       every search decision from the fb edges the plant gave (rows logic_bench,
       logic_cases)
   * - R5 the lock detector sees one sign only
     - a band 1 % fast is declared locked; fast-side slips are missed
     - high
     - lup and ldn flag each pulse wider than τw on both signs; cold start and relock end on
       the measured phase error
     - pump bench flag_errors = 0 (row pfd_flags); the logic bench's cases
       loss_of_lock_fb_lagging and loss_of_lock_fb_leading; the logic fault fault_logic
       (loss of lock counting lup only) is caught by the latter
   * - R6 the preset cannot reach vmid before the search
     - vctrl 80 mV low after the 64-cycle wait; the first decision wrong
     - high
     - vmid block ≤ 1 kΩ, R bypassed in preset, a counted wait (PRESET_WAIT = 256 cycles)
     - preset bench path_ohm and settle_ns at three corners (rows preset_path,
       preset_settle); start-up bench vctrl_err_mv at the ring's release (R17)
   * - R7 Kvco stated two ways
     - 16 to 40 GHz/V against "about 10 GHz/V"
     - medium
     - loop sized from the measured Kvco at the lock point
     - ring bench Kvco at vmid per band at three corners (doc/datasheet.md, Ring)
   * - R8 the ring can outrun the divider above the window
     - the top band at the pump's upper limit runs 1.2 to 1.7 × its 0.50 V frequency
     - high
     - divider_headroom at the top band with vctrl at the pump's upper limit; on loss of lock
       the logic presets to vmid before relocking
     - divider bench headroom_pct (row divider_headroom); the logic's LOCKED to CL_PRE path
       (doc/logic.md)
   * - R9 the search cannot tell a range end from an impossible target
     - at slow every band reads slow at vmid; cal_fail set falsely or a hang
     - high
     - closed-loop trial after the search, at most 2 retries, cal_fail only at a railed end
       band; never hang
     - the logic bench's cold-start cases at N = 12, 14, 16 with slow, typical and fast plant
       sets and its case search_unreachable (cal_fail, no hang)
   * - R10 the CI budget
     - 42 minutes with the block fits counted twice
     - low
     - corners side by side; loop started near lock, stopped by step count
     - the wall time that .ci/run prints at its end, and each bench's cpu_s: 3122 s on
       cfc0595, 4469 s in the project's CI on c59550d after the flow, loop14, cosim and the
       model's rows at N = 12 and 14 came in (over the 60-minute budget); the rows of the
       longest single runs now come first, so signoff starts them early. Open
       (signoff/pending ci_budget); the README gives the last whole run's time

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 6 24 30

   * - case
     - failing case
     - severity
     - fix
     - shown by, and status
   * - 1 the ring can latch instead of oscillating when it wakes
     - without forcing, the ring stayed latched at tt (band 3 nominal, band 7 seed 1;
       doc/notes/ring-latch-without-en.md)
     - high
     - ring en holds p0 low and n0 high until the logic releases it after its vring wait
     - wake bench latched_cases (row wake_unlatched) at three corners
   * - 2 settling after a wake can count as loss of lock
     - flags in the first cycles after a wake would raise loss of lock and restart the search
     - medium
     - the logic ignores the flags after a wake until lock is first declared, with a
       1024-cycle time-out
     - logic bench cases wake_flags_ignored, standby_and_relock and
       relock_over_ring_period (ring start moved over one ring period)
   * - 3 the late flags are latched, but nothing says when they clear
     - a flag raised once would stay
     - medium
     - one decision per reference cycle: a flip-flop clocked τw after ref (or fb) samples up
       (or dn)
     - pump bench flag_errors (row pfd_flags)
   * - 4 the divider's reset state is not defined
     - the first fb edge after release anywhere within the count
     - high
     - the counter resets to a state whose first fb rise comes on input edge N
     - divider bench rows divider_first_edge_12/14/16; the model takes the measured first-edge
       delay (its div_delay_s)

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 24 6 26 34

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by, and status
   * - R11 the loop's gain judged in bands the search never picks; uneven bands
     - steps at vmid 2.2 to 14.5 %; Kvco at a fixed 0.40 V preset 4.2 to 14.4 GHz/V
     - high
     - a seven-segment thermometer band bank sized for equal steps (about 7.6 % at slow); the
       loop bench and the model take the band by the logic's rule at the corner's vmid; the
       model judges every band reachable with a ±25 mV regulator offset
     - ring bench step_max_pct (row band_step, CI run of the README); the model bench's
       bandwidth and peaking over the reachable bands: 8.56 to 16.07 / 6.48 to 6.54 / 8.77 to
       15.74 MHz, 0.84 / 0.80 / 1.15 dB at tt / slow / fast; lock in the bands the logic picks
       (6 / 7 / 3): the loop bench's settling run 9.10 / 17.06 / 7.71 ps (rows lock_typical,
       lock), all in the whole run of .ci/run on 6bd750b; closed
   * - R12 the lock row at fast is not measured
     - the whole loop stopped with "timestep too small" 28.8 ns into the fast run; ngspice named
       a node of the bench's reference driver
     - high
     - the named node was not the cause (ngspice names the first unpinned node of the deck):
       the divider buffer's first edges after buf_en swing about 0.4 V within one step. The
       fix is numerical, the largest step at 2 ps at every corner (loop, wake and start-up
       decks); the drivers are the kit's inverters written plainly (no sub-ohm sub-nodes);
       doc/notes/loop-timestep.md
     - the loop bench's lock run (every block as transistors) runs through at 2 ps at every
       corner, and its settling run at fast gives 7.71 ps (whole run of .ci/run on 6bd750b).
       The start-up bench's second run at fast still stops at 2 ps at times: the stop comes
       and goes with the node order of the same deck, a shunt or a femtofarad on a static
       node, and the divider buffer was switching at it (doc/notes/startup-fast-timestep.md);
       it carries the wake bench's shunt, and with fast devices its second run takes 1 ps from
       the start (at 2 ps it stopped in 5 of 7 fast runs, once in both orders of the deck's
       lines); in the whole run of .ci/run on cfc0595 it ran through at fast in 692 s of CPU.
       Every bench's stopped deck now runs once more with its lines reordered
       (doc/notes/fast-timestep-order.md). The wake bench's parked operating point
       at fast is solved at three shunts and taken at none (doc/notes/wake-standby-op.md), and
       a wake case that trap stops at fast on a driver node is run again in gear: the driver
       nodes themselves are not mended (a workaround, said so in the notes)
   * - R13 the ring's power leaves the jitter row without margin
     - ring share 5.41 ps at slow on the ring as built (estimate), 5.66 ps in all
     - high
     - ring width-scaled by 4 (fins × 4, Ro / 4, capacitors × 4) with the regulator's pass
       device (448 fins) and Rb (1 kΩ)
     - the model bench's rj_ps at slow: 3.03 ps (row ≤ 4 ps met; CI run of the README), ring
       share 2.79 ps in the scratch estimate (doc/jitter.md); the 3 ps stretch is missed
   * - R14 the buffers burn 288 µA in standby
     - self-biased inputs at the switching point with the ring stopped
     - medium
     - buffer enable: a switch in series with each bias resistor, inputs parked at the rails,
       outputs defined (outp low, outn high)
     - buffer bench standby_na 7.6 / 216.7 / 0.46 nA, parked outputs, recover_ns 2.45 / 3.61
       ns (rows buffer_standby, buffer_parked, buffer_recover); wake bench standby_ua of the
       whole PLL 3.86 µA at slow (row standby_current, ≤ 10 µA; fast open)
   * - R15 the preset path is three times the plan's 1 kΩ
     - vmid settled in 2.1 / 3.5 / 1.2 µs at tt / slow / fast
     - high
     - filter preset gates 256 fins, R bypass 192 fins, vmid pass gate 512 fins
     - preset bench at three corners: path 584 / 828 / 414 Ω, settle 373 / 609 / 219 ns
       (rows preset_path, preset_settle, preset_leak, preset_droop, preset_bypass_open); the
       circuit fault fault_circuit (the bypass's PMOS gate on preset) is caught by
       preset_bypass_open
   * - R16 relock starts at a random ring phase
     - the first fb edge anywhere within a ring period, plus buffer recovery
     - high
     - the ring held through the vring wait; ring_en and buf_en on ref edge k-4, div_run and
       pfd_rstb on edge k; and, since the release still landed wherever the ring's phase was at
       edge k (23.3 ps from a counted edge at tt), div2's release retimed on dclk's falling
       edge by a reset synchroniser (asynchronous assertion, release about half a ring period
       before the first counted edge; doc/notes/wake-release-margin.md); the model counts a
       release in dclk's low half from one edge later
     - wake bench, whole run of .ci/run on 6bd750b, tt / slow / fast: first fb edge 121.7 /
       166.6 / 167.7 ps after ref k+1 (nominal seed), spread over the seeds 15.9 / 29.7 / 3.6
       ps, least margin from div2's internal release to a counted edge 97.9 / 87.8 / 104.6 ps,
       the synchroniser's sample margin 84.7 / 69.1 / 53.6 ps, no count error (rows
       wake_count, wake_release_margin, wake_fb_offset_spread);
       the model's relock_ns with the logic's wake sequence 88 / 112 / 88 ns at tt / slow /
       fast; no latched wake in 12 cases at any corner (row wake_unlatched); closed
   * - R17 cold start releases the ring before its supply exists
     - at slow the ring saw 44 mV of vring at release and never started
     - high
     - ring_en only after PRESET_WAIT; a window with no fb edge is a stopped ring, held and
       released once more, then ring_dead
     - start-up bench from every node at 0 V with the logic's timing: at slow vctrl within
       0.002 mV of vmid at the ring's release, ring started 3.15 ns after ring_en (rows
       startup_ring, startup_preset); at fast 0.0017 mV and 2.28 ns at the 2 ps step (signoff
       sim startup --corner fast on the final commit); logic bench case ring_never_starts;
       closed
   * - R18 CI: the model bench and the loop bench cannot both refit everything
     - one ring deck 25 s of CPU; the 40-point table 17 minutes
     - low
     - fits of the reachable bands only; ISF and .noise only at slow; the loop bench runs no
       noise; every bench prints cpu_s
     - the loop bench in the specification's two-run form (a settling run with a behavioural
       oscillator and dividers fitted in the bench, ten cycles of the whole transistor deck
       started in lock; doc/notes/loop-two-run.md): 1908 s of CPU at tt, up to three
       simulators at once; the model bench 530 / 1018 / 621 s at tt / slow / fast; the wake
       bench's wake and latched cases three simulators at once (wall 24 to 28 minutes, from
       44 to 57); whole run of .ci/run on 9048ba7: 5615 s with the three faults, no bench past
       28 minutes; over the 60-minute aim (signoff/pending ci_budget)
   * - R19 the balance residue at slow is mostly first order
     - -3.33 % / +1.27 % at slow, band 7
     - medium
     - the row's fourth attempt comes after the rest of the specification (architecture,
       order of work)
     - open: balance bench 3.08 % at slow, band 7, on the width-scaled ring (row balance
       pending)

Findings of the wire-load sweep and the crossings
-------------------------------------------------

Runs: ``make wire2`` (every corner bench at tt, slow and fast with 0.30 fF of wire on every
local net) and ``make crossings`` (each block's shortest bench at four crossed cases), both on
9048ba7's benches and netlists, 2026-12-21, outside CI; the datasheet carries every row with its
doubled-wire figure and margin.

.. list-table::
   :header-rows: 1
   :widths: 10 22 6 26 36

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by, and status
   * - R20 the band steps were fitted without the wire on each segment
     - band_step 8.47 % at slow with the wire doubled, 8.89 % at ss and -40 C, 8.03 % at ff
       with C +20 % (limit 8 %)
     - medium
     - the bank refitted with each segment's own wire and switch junctions counted in it, at
       slow with the wire doubled: r 1.076 -> 1.067, Cf 1.57 -> 0.944 fF, segments 0.794 to
       0.469 fF, switches 3 / 2 fins (analog/ring.sp; doc/notes/wire2-band-step.md)
     - ring bench on the refit (dfbd7c8, the same devices as the head), normal / doubled wire:
       step_max 5.85 / 6.41 % at tt, 6.37 / 6.89 % at slow, 5.24 / 5.76 % at fast; the
       crossings cold_slow 6.98 % and rc_fast 6.42 %; the whole run's ring bench (README) for
       the normal wire. Closed by those runs
   * - R21 the loop gain at slow has no margin for a slower ring
     - with the wire doubled, Kvco 4.94 GHz/V at slow: bandwidth 5.24 MHz (limit 6), lock 21.2
       ps (limit 20)
     - high
     - two parts: the refit puts band 7 at slow's vmid at 4.158 GHz (4.055 with the wire
       doubled), so N = 16 at slow locks below vmid (0.3736 V) where the curve is steeper; and
       the search's pick is now the slowest tried band counting 64 or more (else the fastest
       tried), so every lock sits at or below the search's level, never on the flat top of a
       band: with the nearest-count rule the +25 mV offset picked band 6 at slow, locking at
       0.3899 V with 5.03 GHz/V (5.35 MHz, model bench at slow with the wire doubled on the
       refit). rtl/mulvane_search.sv, model band_search_pick, the logic bench's cases
     - loop bench at slow with the wire doubled on the refit and the servo pump: phase_err
       12.49 ps (lock met; before the buffer's driver change; the pick at the search's own level
       is band 7 under either rule); model bench at tt and fast with the new pick: bandwidth
       9.98 to 15.93 MHz at tt, 14.22 MHz nearest its limit at fast; the model bench at slow
       on b356596 (the new pick): 6.76 to 9.68 MHz with the normal wire (band 6 at +25 mV
       counts 64 there, so either rule takes it), 8.30 MHz least with the wire doubled (band 7
       at every offset; 5.24 MHz before). Closed by those runs; the whole run (README) for the
       normal wire
   * - R22 the top of the range at cold with large capacitors, and cold standby points
     - ff at -40 C with R and C +20 %: the top band reaches 3.79 GHz (range_high, at least 4);
       at ss and -40 C the pump and preset benches stop in their standby decks (floating nodes
       of the disabled pump and vmid)
     - high
     - the refit's smaller Cf raises the top band; every node of the disabled pump that only
       off devices touch is parked at a rail by a 1-fin device on only in standby (15 parks,
       no static current in either state); the pump bench's standby deck runs on gear (trap
       stopped at the bias's turn-off edge at -40 C: doc/notes/pump-standby-entry.md); the
       preset bench's numerical shunts removed (doc/notes/cp-standby-parks.md)
     - rc_fast: range_high 4.001 GHz, met with no margin (ring bench on the refit); cold_slow:
       pump bench spur -98.7 dBc, no flag error, preset bench every row met (leak 0.341 nA);
       the preset bench at fast still needs its 0.1 ns settle rerun. Open for rc_fast's
       margin (signoff/pending crossings)
   * - R23 the pump's down-current servo restarts from zero at each wake
     - the servo's trim (tg on Ct) is parked at vss in standby, so at a wake the trimmed half
       of the down sink is off until the servo settles again (about 150 ns by estimate, 2.5 uA
       into 1 pF): half the down current for the first part of a relock; the model's relock
       (row relock) does not carry the servo
     - medium
     - the up sources reach their node through a switch that opens with the bias, so the
       replica loop's gate holds on Cc and the trim on Ct behind an NMOS switch through
       standby; every node only off devices touch is still parked (analog/cp.sp;
       doc/notes/cp-wake-hold.md). Before: the park removed alone stopped the preset bench's
       settle deck at fast (2026-12-21)
     - pump bench's wake case, signoff sim pump --corner tt,slow,fast on b76fce4
       (2026-12-22): up source back within 5 % in 20.1 / 87.6 / 16.2 ns, down sink 12.7 /
       33.1 / 8.2 ns at tt / slow / fast (164.7 / 152.9 ns at tt before); preset bench every
       row met at three corners on 3e5e399. Closed. Its cost: the bias and pump in standby
       draw 390 nA at slow (260 nA before; scratch operating points, not a bench row)
   * - R24 the pump current moves with mismatch
     - match bench at tt, seeds 1 to 4 (15 mV sigma on every transistor of the detector and
       pump): the Icp the loop sees is 33.4 / 22.5 / 54.8 / 47.4 uA against 40.6 uA
       nominal; the loop's bandwidth scales with it (at tt's least 9.98 MHz, seed 2 would
       give about 5.5 MHz by that ratio, an estimate)
     - high
     - one current-setting pair, degenerated: the down sink takes its gate from the bias
       through Rb (15 kOhm x rfac) with Rdn in its source, and the servo trims the up side to
       it (analog/cp.sp; doc/notes/cp-icp-mismatch.md); row match_icp_spread (at most 10 %,
       the bandwidth row's share left after the corners' spread)
     - match bench at tt on b76fce4 (2026-12-22): 45.01 / 39.87 / 34.85 / 45.90 uA against
       42.66 uA, 18.3 % at seed 3 (45 % before): missed. Attempts 2 to 5
       (doc/notes/cp-icp-mismatch.md): best 12.64 % on 6a1d8a1 (no buffer on the dummy node,
       more degeneration; every pump row met at three corners; not adopted), 11.0 % with more
       degeneration at the cost of Icp at 0.30 V; the row needs about 0.40 V of the sink's
       effective overdrive where about 0.28 V is left: out of reach for this pump, open for
       the gain calibration (R2; signoff/pending match_icp_spread). The cost: Icp x R over corners moved from 6 % to
       14 % of flatness (R29)
   * - R25 N = 12 at fast locks far below vmid after the refit
     - the refit's smaller span (1.673 -> 1.522 at slow) puts band 0 at fast's vmid at
       3.87 GHz (3.42 before), so N = 12 (3.0 GHz) at fast locks in band 0 well below vmid,
       reached only by the closed-loop trial
     - high
     - not yet: the gain calibration (R2: a pump current code from the gain measured around
       the lock point); a current code chosen per N or from the search's count was tried in
       the model's arithmetic and fits no set of corners (doc/notes/modes-bandwidth-fast.md)
     - the model bench's rows at N = 12 and 14 (on f7010b1, 2026-12-22): at fast the search
       picks band 1, which locks 49 mV (N = 14) and 80 mV (N = 12) below vmid, where Kvco / N
       is 1.4 and 2.3 times N = 16's: bandwidth_n14 19.236 MHz and bandwidth_n12 29.789 MHz
       against 18; tt and slow met, and peaking, cold start and relock met at every corner.
       Open (signoff/pending bandwidth_n14, bandwidth_n12)
   * - R26 the bandwidth at tt with the wire doubled keeps too little margin
     - with the wire load doubled the -25 mV regulator offset at tt takes band 7, which
       locks at 0.392 V with Kvco 14.77 GHz/V: 17.57 MHz against 18 (7.2 % of margin, under
       the wire-load check's 10 %); the normal run's slow corner at 6.76 MHz (12.7 %)
     - medium
     - the spread (2.6 : 1) fits the row's 3 : 1, so the loop's gain is centred in it: the
       filter's R 2.0 -> 1.975 kOhm, chosen with the model bench's transfer on the measured
       plants of both ends (doc/notes/wire2-bandwidth-margin.md). The gain calibration
       (R2) stays the mend that would narrow the spread itself
     - model bench at slow on c625e6f (signoff sim model --corner slow): 6.657 MHz (10.95 %),
       jitter 3.199 ps; make wire2 on c625e6f: 17.313 MHz at tt (11.5 %), every other row
       with the wire doubled at 10 % of margin or more (datasheet, "With the wire load
       doubled"); the whole run of .ci/run on cfc0595 for the normal wire: 6.66 to 15.69
       MHz (README). Closed by those runs
   * - R27 the top band at rc_fast stops just under 4.0 GHz
     - the crossing rc_fast (ff, 0.735 V, -40 C, R and C +20 %): band 7's decks in the model
       bench read 3.9908 / 3.9975 / 3.9517 / 3.8603 GHz at 0.4744 / 0.4994 / 0.5244 / 0.5494 V;
       the curve turns down just under N = 16's 4.0 GHz, so the loop has no lock point there
       and the model bench stops (doc/notes/crossings-model.md); the ring bench's range_high
       there read 4.001 GHz, met with no margin
     - high
     - not yet: a lower fixed band capacitance with the segments solved again (4.079 GHz at
       Cf 0.70 fF in scratch decks, doc/notes/crossings.md), which lifts band 0 at fast too and
       moves N = 12's lock at fast further below vmid (R25): the two want the gain
       calibration or a fourth band bit together
     - open (signoff/pending crossings); the crossings are make targets, not CI corners
   * - R28 the model-alone cold start used an earlier logic's rules
     - the model bench at cold_slow exited with no lock after the trial where the RTL around
       the same model locked in 3.202 us: its cross-check stopped at a trial's end and picked
       the band nearest 64 (doc/notes/model-coldstart-sched-rule.md)
     - medium
     - the cross-check follows the sequencer (stay closed after a clean trial; cal_fail only at
       a railed end band) and the logic's pick (benches/model.py, 3952eee)
     - tests/test_model_bench.py (both orders); model bench at cold_slow on 7b6347d: N = 16
       3.136 us in band 7 against the RTL's 3.202 us. Closed
   * - R29 Icp x R is less flat over corners with the degenerated sink
     - Icp 40.99 / 31.41 / 53.68 uA at tt / slow / fast (pump bench on b76fce4, 2026-12-22):
       Icp x R spreads 14 % over the corners where the mirror pump spread 6 %; the bandwidth
       at slow sits 8 % above the row's 6 MHz (model bench at slow on d03e5f0: 6.492 MHz)
     - medium
     - not yet: the sink's resistors and the filter's R of one kind, or the gain calibration
       (R2) that would take the spread out altogether
     - open: the bandwidth row is met at every corner, 7.183 MHz at slow (19.7 % of margin) and
       16.687 MHz at tt (7.3 %) in the whole run of .ci/run on c55438d, with the quadrature
       buffers' faster ring; the doubled wire was not rerun on it
   * - R30 the relock on transistors with the RTL in the run looked slower than the model's
     - cosim bench at tt (the whole PLL as transistors, the RTL in d_cosim): the wake's
       +143.6 ps first error was not inside 20 ps over the run's last ten edges: 130.42 ps on
       79214e9 (pump with parked nodes), 38.32 ps on c59550d (held pump), where the model
       relocks in 92 ns
     - high
     - the pump's first cycles after standby (R23, closed); then the run's length: ngspice cuts
       its truncation tolerance from 7 to 1 when a deck holds XSPICE bridges, which doubled the
       running steps, so the run had to stop at edge 28, inside the relock's undershoot. The
       deck sets xtrtol = 7 (the loop bench's decks' tolerance; the error at every edge to 28
       moved under 0.5 ps) and runs to edge 45, 30 cycles with the pump on
       (doc/notes/cosim-step-cost.md, doc/notes/cosim-relock-slow.md)
     - tests/test_cosim.py (the tolerance with a bridge, known answer); cosim bench at tt on
       b79eec9 (2026-12-22): lock_err_ps 15.57 (20), cosim_sequence 0 errors, cpu_s 1425.2
       (1537.7 to edge 28 before); whole run of .ci/run on c55438d: 13.13 ps, cpu_s 1450.3.
       Closed
   * - R31 the output takes vdd's ripple past the regulator
     - ripple bench (10 mV peak to peak on vdd, 1 to 250 MHz, closed loop; row ripple_jitter,
       at most 2 ps) on c9eb2bd, 2026-12-22: 6.66 / 4.34 / 10.20 ps peak to peak at tt / slow /
       fast, worst at 10 MHz, inside the loop's bandwidth where the loop takes out nothing
     - medium
     - not yet: an RC on the ring's vdd pin (the band switches' gates and the enable
       inverter), the buffers' inputs off vdd, the regulator's rejection from 10 MHz up; with
       the first two as quiet supplies in scratch decks at fast 2.37 ps is left, so the third is
       needed too (doc/notes/ripple-jitter.md)
     - open (signoff/pending ripple_jitter): with the quadrature buffers on vdd the whole run
       of .ci/run on c55438d read 9.19 / 7.76 / 16.26 ps
   * - R32 the quadrature outputs' phase under mismatch
     - Q taken from p2/n2 with its own buffer: the added buffer loads stages 0 and 2, and under
       15 mV of threshold mismatch the I to Q phase moves: buffer bench at tt on d1fe4db
       (2026-12-22), 20 fixed seeds, 86.07 to 98.34 deg, 8.34 deg from 90 at seed 16 (row
       quadrature_mismatch, at most 3 deg); the ring's main inverters give 4.7 deg of it
     - medium
     - Q buffer on p2/n2 and a dummy on p0/n0 loaded as it, Cf 0.23 fF x cfac on the four
       loaded outputs, where fast holds (0.44 fF took the bandwidth at fast to 18.08 MHz:
       doc/notes/quad-cf-fast-pick.md; analog/ring.sp, analog/mulvane_pll.sp); the bench reads the phase once
       the buffers' bias has settled (doc/notes/quad-bias-settle.md). For the mismatch: not yet
       (a lower threshold sensitivity of the stage delay, an I/Q skew trim set at test, or a
       quadrature-correcting stage; doc/notes/quad-mismatch.md)
     - buffer bench on d1fe4db: quadrature 0.049 / 0.064 / 0.193 deg at tt / slow / fast
       (met); quadrature_mismatch 8.34 deg (missed); ring and model benches at Cf 0.23 fF
       (2026-12-22): the frequency at vmid +0.52 to +0.72 / +1.17 to +1.54 / -0.09 to -0.03 %,
       every ring and N = 16 model row met (bandwidth 16.69 / 7.18 / 14.86 MHz). Open
       (signoff/pending quadrature_mismatch)

Review of the built specification (R33 to R44)
----------------------------------------------

The findings of the review of the third revision of the plan: runs of the project's own benches on
copies, at corners or in forms that CI does not run, and the review's arithmetic on them.
"CI" below is the whole sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 10 22 6 26 36

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by, and status
   * - R33 balance needs both terms cut, not one re-balance
     - balance bench, every band at 0.40 V, odd = (np - pn)/2, even = (np + pn)/2: slow odd
       -1.39 to -2.20 %, even -0.81 to -0.99 % (worst 3.18 %); ss at -40 °C odd within ±0.6 %,
       even -1.74 to -2.31 % (2.87 %); ff at 125 °C and 0.665 V odd -1.21 to -1.88 % (2.84 %)
     - high
     - attempt 6 (doc/notes/ring-balance.md; analog/ring.sp): each main inverter's gate coupled to
       the previous output (40 fF in parallel with 30 k) and held by 30 k at the level of a
       full-size replica inverter's servo, so every gate's mean follows its own inverter's
       switching point and a threshold shift moves no edge; the cross pair at 21 nm and the DC
       weight 0.5 give one mode and a start within 4.1 ns at the window's floor (attempt 5's
       second mode at ff, 0.30 V, gone: buffer bench at fast, recover_after_v300_b0 1.22 ns)
     - closed: whole run of .ci/run on a1256b6: 0.23 / 0.74 / 0.89 % at tt / slow / fast (odd
       -0.25 to +0.65 %, even -0.64 to +0.13 %); 1.28 / 0.71 % at ss -40 °C and ff 125 °C
       0.665 V (balance bench on a worktree of bc2674d with the same circuit, 2026-12-23); with
       attempt 1's cell 2.52 / 3.18 / 2.25 % (CI on d814354). Cost: bandwidth_n14 at fast 20.2 MHz
       (ring 2 to 4 % faster there; signoff/pending, the gain calibration of R2)
   * - R34 the lock leaves the window as the die heats, band held
     - ring bench at both temperature ends: +1100 to +1430 ppm/°C at 0.40 V; the lock falls 80 to
       95 mV from -40 to 125 °C; ff, N = 12: 0.267 V needed at 125 °C
     - high
     - vmid on the lock's own temperature slope (R40): two diode-connected NMOS fed from vdd
       (analog/vmid.sp), 0.430 / 0.374 / 0.469 V at tt / slow / fast, -0.46 / -0.53 mV/°C below
       / above 25 °C; the row window_margin from the ring bench (the band picked at the
       corner's temperature and held to the other end, N = 12, 14, 16, at least 20 mV)
     - ring bench in CI on a1256b6 (attempt 6's cell, the search's fourth trial): window_margin 29.0 / 45.5 / -28.7 mV at tt / slow / fast, dv/dT of the lock -0.51 to -0.63 mV/°C; on d814354 (attempt 1's cell, three trials) 15.5 / 49.4 / -39.8 mV (15.8 / 46.6 / -39.7 before the vmid change, on 706563f). Open in part (signoff/pending window_margin): what is left is the bank's and the search's (R43)
   * - R35 the fits' deck runs the ring faster than the whole PLL
     - the loop bench's whole deck at the fits' 4.0 GHz control voltage: -2751 ppm at slow,
       +432 ppm at tt; the model misses the lock run by 62 ps at slow
     - medium
     - not yet: the ring's fitting decks loaded as the top loads the ring, or the whole deck's
       offset taken once per corner
     - open (the gain calibration's work: whole_freq_err_ppm within ±500 ppm at every corner)
   * - R36 the transistor wake with the RTL is proven at tt only, from a held state not a lock's
     - the cosim bench at slow: the whole deck -2776 ppm off at the held vctrl, error at edge 45
       20.0 ps and rising (limit 20); at fast 17.5 ps and falling
     - medium
     - not yet: the standby state taken from a lock (vctrl and the pump's held nodes), the cosim
       rows at slow and fast as a recorded make target
     - open
   * - R37 the supply reaches the ring around the regulator (the project's R31)
     - ripple bench, 10 mV peak to peak on vdd: 9.2 / 7.8 / 16.3 ps at tt / slow / fast against
       2 ps
     - medium
     - not yet (doc/notes/ripple-jitter.md); the band-switch gates stay on vdd, the cell being
       unchanged
     - open (signoff/pending ripple_jitter)
   * - R38 CI runs 77 minutes against the 30 it aims at
     - the whole run on c55438d took 4608 s, 26,718 s of CPU
     - low
     - the benches cut to the runs their rows read: runs no row reads to make targets (pump-all,
       reg-extra), points found once passed on, runs cut to what their figure reads, steps
       and tolerances with their proofs in ``make steps`` (datasheet, "CI budget"; a note a
       bench in doc/notes/*-cpu.md)
     - open (signoff/pending ci_budget): whole run of .ci/run on 4c8ea54 (2026-12-25): SIGNOFF
       OPEN, spec 4636 s, faults 519 s, CI wall time 5174 s (7768 s on b86a2cd); 33,999 s of
       CPU by the benches' cpu_s (39,091 s on b86a2cd), with the cosim's run inside the loop
       bench's tt run and the store of finished runs (doc/notes/ci-store-and-cosim.md); the
       budgets and each bench's figure in the datasheet, "CI budget"
   * - R39 the operating point of every whole deck starts singular
     - every whole-PLL run logs "singular matrix: check node xpll.xlpf.nby_p#di" during gmin
       stepping; at slow the wake deck's gmin stepping fails and source stepping finds the point
     - low
     - the R bypass gate between nodes of its own, 10 Ω × rfac from vctrl and from c1
       (analog/lpf.sp): it is a pivot failure of the one device wired across the two nodes that
       the decks hold by .ic, off at 0 V with 1 mΩ to its internal nodes
       (doc/notes/lpf-bypass-op.md)
     - the loop bench's lock deck and the wake bench's parked deck cut to their operating point at
       tt, slow and fast, six element orders each: singular lines in 27 of 36 decks before, 3 of
       36 after, none as written; preset bench at three corners on 706563f, every row met
       (path 603 / 850 / 429 Ω, from 584 / 828 / 414). In CI on d814354 no whole-PLL deck's log holds a 'singular matrix' line. Open in part: every whole
       deck still starts gmin stepping (its direct Newton fails with every filter gate removed
       too), and the wake deck's gmin stepping fails at tt and slow, the op then found by source
       stepping; these come and go with the element order alone and occur with no bypass
   * - R40 the window margin is in volts; Ro's share does not shrink the lock's drift
     - a search level flat in temperature needs 230 to 260 mV of the 200 mV window for a ramp
       either way
     - high
     - vmid with the lock's own slope (R34): the lock's place depends on the present
       temperature only
     - ring bench at slow searched at 125 °C and at -40 °C (``--at temp=-40``, vmid 0.448 V):
       the same picks (bands 2 / 5 / 7 for N = 12 / 14 / 16) and the same 50.2 mV margin
       (46.6 mV with the flat vmid); the lock's place follows the present temperature at slow; at tt and fast the search's pick, not the level, sets it (R43)
   * - R41 a count of one-edge resolution cannot measure the gain inside the cold-start budget
     - at slow, N = 16, taps 20 mV apart differ by 2.8 counts in a 64-cycle window (±36 %)
     - medium
     - not yet: a count finer than one fb edge, taps placed from the search's count
     - open (the gain calibration's work)
   * - R42 the calibration's own errors overflow the bandwidth aim
     - √2 code step × the pump's 18.3 % mismatch × the ramp with the code held: 1.70 against
       the aim's 1.41
     - medium
     - not yet: codes of 2^(1/4), the calibrated quantity Icp·R·Kvco
     - open (the gain calibration's work)
   * - R43 three bits of 8 % steps cannot span every corner and crossing
     - 3.0 GHz at ff/125 °C and 4.0 GHz at rc_fast need steps of 8.3 % at the fit point
     - high
     - not yet: the arithmetic on the ring bench's curves (datasheet, "Window margin"): for the window at fast, N = 12 needs band 1 24 % slower at -40 °C while slow's band 7 keeps 4.0 GHz at or below 0.398 V (8.6 % spare): 8.6 % steps from band 1 to 7, against the band_step row's 8 %; with a search that also tries band 0, 7.5 % steps at slow serve. The fourth search trial is built (rtl/mulvane_search.sv, the model's band_search_pick; doc/notes/logic-search-band0.md); the refit was run and not adopted (doc/notes/window-bank-regrade.md: ring and model benches on worktrees of bc2674d: fast +5.1 mV with Cf +1.0 fF and r 1.080, but the N = 16 bandwidth 5.52 / 5.89 MHz at slow / fast against 6; the gain calibration of R2 comes first)
     - open (signoff/pending window_margin, crossings): ring bench in CI on a1256b6: band steps 6.17 / 6.75 / 5.63 % (tt / slow / fast), range 1.29 to 6.26 GHz over the three corners (d814354: 5.80 / 6.46 / 5.10 %, 1.61 to 5.87 GHz); the crossings in the datasheet, on d814354's tree (not rerun with attempt 6's cell)
   * - R44 CI cannot reach 45 minutes with the cosim corners in it
     - 26,718 s of CPU is 55.7 minutes on 8 perfectly packed cores; the cosim at slow and fast
       adds 2 × 1425 s
     - low
     - a CPU budget for each bench, summing to 14,000 s with the faults' reruns within
       1,500 s (datasheet, "CI budget"); .ci/run prints each bench run's CPU beside its wall
       time (.ci/times.py); the cosim at slow and fast stays out of CI
     - open (signoff/pending ci_budget): whole run of .ci/run on 4c8ea54 (2026-12-25): CI wall
       time 5174 s against 45 minutes (7768 s on b86a2cd, where the cosim's single run, started
       behind every locked row's, set the end; it now runs from the start inside the loop
       bench's tt run); the spec stage is bound by the machine's throughput (datasheet, "CI
       budget")

Review of the delay cell (R45 to R55)
-------------------------------------

The findings of the review of the fourth revision of the plan: runs of the project's benches on
copies of a1256b6 at corners, crossings and cases that CI does not run (R45 to R49, R55), and
one reading of the revised plan checked against the figures it cites (R50 to R54); P1 is the
project's own. "CI" below is the whole sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 10 22 6 26 36

   * - finding
     - failing case
     - severity
     - fix in the design
     - shown by, and status
   * - R45 the bank cannot span the window at fast: the drift in volts is the term to cut
     - window_margin -28.7 mV at fast (every N on band 0, N = 12 from 0.375 V at -40 °C to
       0.271 V at 125 °C); -27.8 mV and range_low 3.394 GHz at ff, 125 °C, 0.665 V; a span of
       1.75 needed against 1.71 for seven 8 % steps
     - high
     - not yet: a lever on the lock's drift in volts (86 to 104 mV over the ramp), measured on
       the ring bench at both temperature ends before it is chosen; the bank and vmid inside
       what is left
     - open (signoff/pending window_margin, crossings): the lock's window over temperature
       comes after the gain calibration
   * - R46 the crossings were not rerun with the new cell
     - hot_fast_low: range_low 3.394 GHz, window_margin -27.8 mV, bandwidth_n12 24.8 MHz;
       rc_fast: the ring bench stops (band 7 folds at 4.062 GHz, 4.032 GHz at 0.50 V);
       cold_slow: the model bench stops (the pump-noise fixture's operating point is not a
       number at -40 °C); rc_slow: window_margin 7.5 mV, bandwidth_n12 22.0 MHz
     - high
     - not yet: the crossings rerun with every change of the ring, vmid or the bank; the model's
       fit grid kept where the ring runs
     - open (signoff/pending crossings): the datasheet's crossings table is still attempt 1's
   * - R47 the replica servo cancels a shift that the replica shares, and only that
     - 30 mV on the replica alone -3.02 % at slow, on the stages alone -3.75 % at fast; 4.93 %
       spread over 8 seeds (tt); the replica draws 13.3 to 76.9 µA; the cell's comments claimed
       a waveform that does not move and a servo error of about 1 mV
     - medium
     - the comments measured (analog/ring.sp); the mismatch spread in the range budget and a
       servo that shares the stages' mismatch not yet
     - open in part: the comments' measurement is in analog/ring.sp with its run; the spread and
       the servo come with the window's work
   * - R48 the jitter estimate leaves out the new cell's own sources
     - model bench at slow: 3.236 ps; Ra and Rb add about 0.62 ps, vbias (817 MHz/V, 31 to 34
       nV/√Hz from the servo's divider) about 0.61 ps: 3.35 ps
     - medium
     - not yet: every source of the cell counted by a run in the estimate
     - open: jitter stays met (4 ps) at 3.24 ps without them; the stretch row (3 ps) is missed
   * - R49 the documents describe other runs than their tables
     - the README's prose under "Results" named the whole run on d814354 over a table from
       a1256b6; the tuning, lock and phase-noise plots named the run on 5c78248
     - low
     - one run named once for the README's prose and table (doc/rows.py --readme writes both);
       the plots redrawn from the whole run, the tuning curves from every point the ring bench
       runs (its tuning.csv)
     - shown by the README and doc/plots naming the same whole run
   * - R50 more overdrive does not shrink the drift in volts as the plan assumed
     - fast, band 0: N = 12 near 0.32 V falls 103.5 mV over the ramp, N = 16 near 0.40 V 94.2 mV
     - medium
     - not yet: a lever chosen from the ring bench's drift in volts at both temperature ends
     - open (the window's work)
   * - R51 a higher window needs headroom that the pump and the regulator lack at 0.665 V
     - at slow the up source keeps about 0.13 V under a 0.50 V top; the regulator's dm node 85
       mV above its tail; no regulator run at cold_slow
     - medium
     - not yet: the pump and regulator run at cold_slow with vctrl at the candidate top and the
       largest pump code before any higher window
     - open (the window's work)
   * - R52 a calibration of Kvco alone cannot hold the bandwidth
     - the worst seed's Icp (0.817), the code set at the other temperature end (0.823) and half a
       2^(1/4) step: 6.28 MHz, 5.65 MHz with a 10 % count, against 6
     - high
     - not yet: the calibration on Icp·R·Kvco with the pump's own current in the count
     - open (signoff/pending bandwidth_n12, bandwidth_n14, match_icp_spread): the gain
       calibration's work
   * - R53 the window budget leaves out vmid's supply share and the size of a band step
     - ss, 125 °C, 0.735 V: window_margin 17.6 mV; 8 % steps are 38 to 43 mV, 200 to 213 mV of
       a 200 mV window
     - medium
     - not yet: vmid's supply share taken out or budgeted; the crossings ff -40 °C 0.665 V and
       ss 125 °C 0.735 V added
     - open (signoff/pending window_margin, crossings)
   * - R54 CI cut first, then the circuits change under the cuts
     - the next changes (pump codes, ring, vmid, regulator) add runs that the budget had no line
       for; a step proven on today's circuits must be proven again
     - low
     - structural cuts first, each bench's budget from its deck count for the finished plan
       (datasheet, "CI budget"), and ``make steps``, which reruns each bench's step proof
     - in part: ``make steps`` runs eight benches' proofs at tt in about 10 minutes (datasheet,
       "CI budget"); the budgets are not met (R38, R44)
   * - R55 a supply step in lock takes the phase error past the lock row
     - loop bench's lock deck at tt, N = 16, vdd ±35 mV in 100 ps: the phase error leaves 20 ps
       for more than 100 ns either way (no slip)
     - high
     - not yet: the supply-rejection paths (the ring's vdd-referenced parts, the buffers'
       inputs, the regulator's rejection) and a supply-step row at every corner
     - open (not built: signoff/pending supply_step)
   * - P1 range_low's miss at ff, 125 °C listed at 0.665 V only, for attempt 1's cell
     - ff, 125 °C, 0.665 V and 0.735 V, present cell: range_low missed
     - high
     - not yet (R34, R45)
     - open (signoff/pending crossings)
