# ring: Kvco below the 10 GHz/V budget at the top of the window (open)

What failed: the ring bench's Kvco table (df/dvctrl over +-50 mV at 0.35, 0.40, 0.45 V) falls
below the 10 to 25 GHz/V budget (architecture.md, R7), most at slow and near 0.45 V, and
spans 3.0 to 26.3 GHz/V over corners, bands and levels:

| corner | kvco_min_ghz_v | kvco_max_ghz_v | band 6 at 0.35 / 0.40 / 0.45 V |
|--------|----------------|----------------|--------------------------------|
| tt     | 5.46           | 18.07          | 16.0 / 11.2 / 7.0              |
| slow   | 3.02           | 10.40          | 9.6 / 6.4 / 3.9                |
| fast   | 7.87           | 26.33          | 23.3 / 16.1 / 9.9              |

(`signoff sim signoff/mulvane.toml ring --corner tt`, `--corner slow`, `--corner fast`; the tt
figures were recomputed from that run's ring_f_table.csv with the bench's formula.)

Cause: the series resistor Ro that carries the balanced cell (doc/notes/ring-balance.md) is a
threshold-free and also supply-free share of the stage delay: as vring rises the devices'
share shrinks and f(vring) flattens toward 1/(Ro C). At slow Ro is 1.2x (rfac) and the devices
are weakest, so the flattening starts lowest.

Not fixed. The balance row wants a larger Ro share, Kvco a smaller one; the two are one
quantity (d ln f / dV and d ln f / dVt move together). What the loop sees: at 4 GHz the slow
corner sits in band 6 or 7 near 0.40 to 0.45 V with Kvco 4 to 6.5 GHz/V, tt in band 5 or 6
with 7 to 11 GHz/V. The loop's bandwidth row must be checked with these measured values.
