# Model bench: over its CPU budget at tt and fast

Seen: the whole run on 560b5ec gave cpu_s 1069 at tt and 1889 at slow (budget: 900 s at tt and
fast, 1800 s at slow; design review R18); fast stopped before its end (the ring-start deck,
doc/notes/model-fast-start-op.md), and its earlier run took 1388 s.

Where the time went (that whole run at tt: wall time between the decks' log files, one bench a
core; the bench did not print CPU by stage then): 15 ring decks 430 s, divider chains 171 s,
the pump's lock run 114 s, the regulator's tone run 142 s, pump ramps 81 s, ring start 53 s,
detector delays 39 s, RTL cases 28 s, regulator wake 22 s. The model's own arithmetic (transfer,
cold start and relock under the fixed timing) is a few seconds. The bench now prints
cpu_<stage>_s for every stage.

Cause: decks longer or wider than the figures the model reads, and one deck run twice over:

- Divider: the divider bench's deck holds three chains (N = 12, 14, 16), three count cycles and
  a 24-period step; the model reads only N = 16's delay at the first count.
- Reset delay: a 16-cycle lock run (the pump bench's, 5 ps step) for one median overlap.
- Ring decks: vco.freq sizes each run from a default guess, 1 + 15 (v - 0.30) GHz, which near
  4 GHz makes the run 20 to 30 % longer than the 10 counted cycles need.

Fix (benches/model.py):

- fit_divider runs the same deck cut to DIV_SHORT: the N = 16 chain alone, two count cycles,
  one step period.
- The detector's deck (five cycles of fb lagging 300 ps) goes on with four cycles of fb in phase;
  the last three give the overlap (pfd_lock_timing). The pump's lock run is no longer run.
  pfd_timing() is unchanged (the same deck, with no in-phase cycles).
- Each ring run is sized from a lower bound of its frequency taken from the points already
  measured (Fits.f_floor): the same cycles are counted after the same settling.

Each cut against the run before it, one run each way:

| figure | before | after | runs |
|---|---|---|---|
| div_delay_ps, tt / slow | 26.85 / 34.63 | 26.79 / 34.57 | whole run on 560b5ec; `signoff sim signoff/mulvane.toml model --corner tt` and `--corner slow` on 30cbba6 |
| first_fb_excess_ps, tt / slow (printed, not in the parameter set) | -96.22 / -82.84 | -97.87 / -85.12 | same |
| reset delay (ps), tt | 36.9 (16-cycle lock run) | 36.94 (in-phase cycles of the detector's deck) | whole run on 560b5ec; scratch run of pfd_lock_timing() on 30cbba6's tt files |
| reset delay (ps), fast | 28.4 (10-cycle lock run) | 28.45 | model bench at fast on 30cbba6; scratch run of pfd_lock_timing() on its files |
| tau_w / t_pfd (ps), tt and fast | 149.5 / 22.7, 111.0 / 18.7 | 149.53 / 22.72, 111.00 / 18.67 | same |
| ring points (GHz, 5 digits), 15 at tt, 10 at slow | | identical | model_fits.txt of the whole run on 560b5ec and of 30cbba6's runs |

The first-edge excess moves by 1.7 and 2.3 ps: the chain's release phase depends on the clock
drivers' load (one buffer now, three before); the model does not read it. Bandwidth, peaking,
relock and cold start printed the same figures before and after at tt and slow.

CPU by stage on 30cbba6 (the lock run at 10 cycles, before the merged detector deck),
`signoff sim signoff/mulvane.toml model --corner C`, three corners side by side:

| stage (s) | tt | slow | fast |
|---|---|---|---|
| vmid | 10.9 | 10.2 | 12.1 |
| ring | 318.9 | 186.7 | 326.9 |
| start | 49.8 | 36.0 | 55.9 |
| pump | 182.0 | 185.1 | 163.8 |
| reg | 160.8 | 63.4 | 227.1 |
| divider | 31.4 | 31.9 | 52.2 |
| transfer, sched, tb | 24.0 | 23.4 | 21.3 |
| jitter | | 746.2 | |
| cpu_s | 778.3 | 1283.5 | 859.9 |

The merged detector deck took 45.7 s at tt and 48.2 s at fast (scratch runs above) in place of
the detector deck and the lock run. On dce0ac9 (the merged deck in; the same three commands
with `--out build/signoff/final_C`): cpu_s 658.0 at tt, 743.4 at fast, 1104.9 at slow (jitter
648.9), the stages in doc/model.md, "Results"; every row figure as on 30cbba6.

Left as they were: the regulator's tone run (its pole moves bandwidth by under 1 % and peaking
by under 2 % for -+30 % of f_reg at tt, model/loop.py's arithmetic on the whole run's tt set,
but the slow pole, 184 MHz, leaves no room for fewer or higher tones); the ring decks' count (the
curves' outer points move Kvco at lock by 2 to 8 % when one is dropped, on the whole run's tt
and slow sets); the ring start deck's length (sized for slow's 3.2 ns recovery).
