# start-up bench: vctrl is not at vmid when the ring is released

What failed: `signoff sim signoff/mulvane.toml startup --corner tt` and `--corner slow` (the
filter as analog/lpf.sp stands, before the widened preset gates of design review R15). With the
logic's cold-start timing (preset from edge 0, ring released at edge 252, 1.008 us later),
vctrl at the ring_en pin's crossing sits below vmid by:

| corner | vctrl - vmid (mV) | vmid (V) | vring (V) | ring start (ns) | fb against ring / 16 |
|--------|-------------------|----------|-----------|-----------------|----------------------|
| tt     | -15.5             | 0.408    | 0.396     | 3.18            | +0.0002 %            |
| slow   | -41.0             | 0.372    | 0.334     | 3.86            | -0.002 %             |

(vmid itself is still 3 to 10 mV under its unloaded value, 0.411 / 0.382 V, because it still
carries the charging current.) The ring starts and fb counts right at both corners, so the
start-up row holds; the search would count at a vctrl 15 to 41 mV low, which moves its counts by
about 0.15 to 0.4 GHz (Kvco ~10 GHz/V), most of a band step.

Cause: the preset path (vmid's source, the filter's two transmission gates and the R bypass)
charges C1 + C2 (102.5 pF x cfac) in 2.1 / 3.5 / 1.2 us at tt / slow / fast (design review R15),
against the logic's PRESET_WAIT of 256 cycles (1.024 us), which was set for a path of <= 1 kOhm.

Fix: the filter's preset gates are being widened to <= 1 kOhm at slow (design review R15, the
block repairs); the bench's row on vctrl_err_mv holds the result. Until they land, the row
startup_preset fails at tt and slow with the figures above.
