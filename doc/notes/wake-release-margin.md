# wake bench: the dividers' release margin is set by the ring's phase, not by design

What was run: the phase-aligned wake of benches/wake.py (top deck, standby operating point,
reg_en at edge w, ring_en and buf_en at w+8, div_run and pfd_rstb at w+12, pump off, vctrl
held on C1 and C2), nominal, on the netlists before the ring's x4 width scaling and the
widened preset gates:

| run                                                          | band | vctrl (V) | ring in top deck | first fb - ref k+1 | release to rising dclk | counts |
|--------------------------------------------------------------|------|-----------|------------------|--------------------|------------------------|--------|
| tt, scratch configuration (build/dev.toml), nearest-4 GHz band | 6    | 0.4181    | 4.0090 GHz       | -105.7 ps          | 44.0 ps (before)       | 16 x 4 |
| slow, `signoff sim signoff/mulvane.toml wake --corner slow`  | 7 (the search's pick) | 0.3732 | 4.0082 GHz | -93.5 ps | 47.0 ps | 16 x 4 |

After merging the x4 ring and the widened preset gates, `signoff sim signoff/mulvane.toml wake
--corner slow`, nominal: band 7 (the search's pick at vmid 0.3818 V), vctrl 0.3959 V, ring
4.0042 GHz in the top deck, first fb -77.4 ps after ref k+1, release 59.8 ps before a rising
dclk edge, counts 16, 16, 16, vring 0.4051 V at ring_en (plot: doc/plots/wake_slow.png). The
margin moved by 13 ps with the ring, as the phase argument below expects.

(The tt case ran once as a single 72 ns run and once in the bench's two runs: -105.9 / -105.7 ps
and 43.9 / 44.0 ps, so the split at the ring's release changes nothing of note.)

What it shows: the release lands 44 to 47 ps before a rising dclk edge, which the dividers
count. That is positive, but not by construction. The ring's phase at edge k is its start delay
after the ring_en pin plus 64 periods; both move with corner, mismatch and vctrl, so the release
can land anywhere in a ring period, and the margin anywhere from 0 to half a period (125 ps). A
0.1 % frequency error alone moves the phase at k by 16 ps; the top deck runs 0.2 % faster than
the vco deck at the same vctrl (the dividers load dclk), about 30 ps, which every case of the
bench carries alike (the open item below).

Fix (proposed, for the divider): retime div_run into the ring's clock (a flip-flop on dclk's
falling edge in front of the dividers' reset), so that the release always lands half a ring
period from the counting edge; the first fb offset then moves by one ring period at most and
stays fixed for a given chip. Until then the row wake_release_margin (>= 25 ps, a tenth of the
period) holds the measured figure at each corner and seed, and would catch a corner or seed that
lands near an edge.

Open: the bench takes the lock point from the vco deck; trimming vctrl on the top deck itself
(as the loop bench does) would remove the 0.2 % and its ~30 ps.

## The whole run, and the fix built

Then the whole run (.ci/run on 560b5ec, 2.5 ps step) gave 23.3 ps at tt, nominal seed, under
the row's 25 ps: the failure the paragraphs above expected, a release that landed near a
counted edge by the ring's phase alone.

Fix (analog/div2.sp): the release is retimed inside div2 by a reset synchroniser in the ring's
clock domain. div_run's fall still resets at once (a NOR clear on the synchroniser, and div678
takes div_run directly); its rise is taken by a static master-slave flip-flop (D = 1) on dclk's
falling edge, and the flip-flop's output lowers the counting flip-flop's reset rstc a few gates
after that edge: about half a ring period before the rising edge it counts first, whatever the
ring's phase at edge k. div678 stays on div_run: div2 holds its clock (q) high until after rstc
falls, so its release never races its clock. One stage, not two: the first fb edge then lies
between -T/2 and +T/2 (plus the dividers' delay) of N periods after div_run, inside the
divider_first_edge rows (+-250 ps); a second stage would add a period and pass +250 ps for half
the phases. The master resolves for the half period while dclk is low before its slave's
output reaches the counter.

What the row measures now: the race of the first count is between the internal release (rstc)
and the rising dclk edges, so the wake bench measures release_margin_ps from rstc's fall, not
from the div_run pin, which no longer frees the count. The pin's race moved to the falling
edge at which the synchroniser samples it (printed as sample_margin_ps, no row): a release near
that edge is taken there or a ring period later, two whole counts that cannot miscount, but the
first fb edge then moves by a ring period; the offset's spread (row wake_fb_offset_spread) shows
it across seeds.

Scratch check before the benches (a deck of ten div2 + div678 chains on one ideal 4 GHz clock of
15 ps edges, div_run released at ten phases 25 ps apart; tt and slow at a 2 ps largest step,
fast at 1 ps, since 2 ps stopped there on rstc): internal release 21 / 27 / 17 ps after the
falling edge (tt / slow / fast), 99 / 91 / 104 ps before the next rising edge; with div_run on
the falling edge itself the release came 33 / 43 / 26 ps after it and 87 / 75 / 95 ps before the
rising edge. First fb edge less 16 periods: -99 to +126 ps at tt over the ten phases.
