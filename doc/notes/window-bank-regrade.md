# Window margin at fast: the bank regraded (third attempt; not adopted)

Seen: window_margin -27.1 mV at fast on bc2674d's tree (ring bench at tt / slow / fast,
2026-12-23: 33.3 / 49.4 / -27.1 mV). At fast every N picks band 0 or 1 at vmid (0.469 V), and
N = 12 locks on band 0 at 0.370 V at -40 C, 0.273 V at 125 C: band 0 runs 4.107 GHz at vmid,
about 17 % too fast for a lock at 0.415 V that stays 20 mV inside the window over the ramp.

Tried: the bank's fixed part Cf raised by dCf on every output, and the seven segments regraded
to a larger ratio r (segment j = (r - 1) r^(7-j) of the top band's load, less its switch's and
wire's 0.28 to 0.31 fF), the cell unchanged. Ring bench (`signoff sim signoff/mulvane.toml ring
--corner C`) on worktrees of bc2674d with analog/ring.sp so edited, 2026-12-23; model bench at
the same corners where named. Figures: window_margin (mV), step_max (%), the model's bandwidth
at N = 16 (least over its grid, MHz; row 6 to 18) and jitter at slow (ps):

| id | dCf (fF) | r | tt margin / step | slow margin / step | fast margin / step | N = 16 bandwidth slow / fast | rj slow |
|---|---|---|---|---|---|---|---|
| now | 0 | 1.067 | 33.3 / 5.80 | 49.4 / 6.46 | -27.1 / 5.10 | 7.35 / 12.07 | 3.26 |
| A | 0.97 | 1.0842 | 39.4 / 7.41 | 28.1 / **8.27** | 9.8 / 6.46 | | |
| B | 0.90 | 1.0831 | | 31.4 / **8.15** | 7.3 / 6.38 | | |
| C | 1.05 | 1.0851 | | | 12.3 / 6.54 | | |
| E | 1.00 | 1.0801 | 39.5 / 7.04 | 26.7 / 7.85 | 5.1 / 6.16 | **5.52** / **5.89** | 3.05 |
| F | 0 | 1.0801 | 42.6 / 6.98 | 54.1 / 7.85 | -11.3 / 6.04 | 6.91 / **5.98** | |

E at the crossings: hot_fast_low range_low 2.954 GHz (met; 3.341 now), rc_fast range_high
3.745 GHz (missed; 4.038 now). E's bandwidth at N = 12 at fast 19.4 MHz (27.6 now), at tt
N = 16 8.46 MHz.

Cause, from these runs: the fast margin needs band 0 slower at fast, and band 7 at slow can
give none of its speed: slowed (E, A, B, C), N = 16 at slow locks above vmid, where Kvco / N
is low, and the bandwidth falls to 5.5 MHz. With band 7 held (F) the span comes from the
segments alone, and the steps at slow (the corner with the largest relative bank, its
capacitors at 1.2x) reach the band_step row's 8 % with fast still at -11.3 mV; F's picks at
fast also put N = 16 on band 1 with band 0 25 mV above it in the model's grid (5.98 MHz).
Every variant that moves the fast margin moves a lock to where the loop gain is low: the
window at fast and the bandwidth's low end are tied by the fixed pump current.

Fix: not adopted; the design keeps the bank of bc2674d. The mend is the loop gain set from
the gain measured at the lock (a pump current code, design review R2, R41, R42): with it, E's
bank (slow jitter 3.05 ps, fast margin +5 mV) and a larger dCf become usable. What is left at
fast after that, about 15 mV, needs a bank whose span does not shrink at fast (capacitance that
does not scale with cfac) or a fourth band bit.
