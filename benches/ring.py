"""Ring bench: tuning range, band overlap and Kvco of regulator + ring + buffers, one corner.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/ring.py). Each point is a
deck of benches/vco.py (bias, regulator, ring, both buffers under load; vctrl through the
filter's impedance), run one after another in $SIGNOFF_DIR. Prints, each as `name = number`:
  f_low_ghz          band 0 at vctrl = 0.30 V
  f_high_ghz         band 7 at vctrl = 0.50 V
  overlap_min_pct    least overlap of adjacent bands over the window (model/measure.overlap_pct)
  f_b{k}_lo_ghz, f_b{k}_hi_ghz   each band at 0.30 and 0.50 V
  kvco_b{k}_v{035,040,045}_ghz_v  df/dvctrl per band, central differences over +-50 mV
  kvco_b{k}_ghz_v    at 0.40 V;  kvco_min_ghz_v, kvco_max_ghz_v over the whole table
  vring_err_max_mv   worst |mean vring - vctrl| while running (regulator tracking)
  outp_swing_min_pct least outp swing over the table, % of vdd
Writes ring_f_table.csv (band, vctrl, vring, f) in $SIGNOFF_DIR.
"""
import sys

import numpy as np

from model import spice, measure
from benches import vco

LEVELS = (0.30, 0.35, 0.40, 0.45, 0.50)
BANDS = range(8)


def main():
    c = spice.corner()
    folder = c["dir"] / "ring"
    table = {}
    rows = ["band,vctrl_v,vring_v,f_ghz"]
    for band in BANDS:
        guess = None                      # f rises with vctrl: the last level sizes the next run
        for v in LEVELS:
            f, vr, swing = vco.freq(c, folder, v, band, f_guess=guess)
            table[band, v] = (f, vr, swing)
            rows.append("%d,%.3f,%.5f,%.6f" % (band, v, vr, f / 1e9))
            guess = f
    (c["dir"] / "ring_f_table.csv").write_text("\n".join(rows) + "\n")

    f_lo = np.array([table[b, LEVELS[0]][0] for b in BANDS])
    f_hi = np.array([table[b, LEVELS[-1]][0] for b in BANDS])
    ov = measure.overlap_pct(f_lo, f_hi)
    spice.emit("f_low_ghz", table[0, LEVELS[0]][0] / 1e9)
    spice.emit("f_high_ghz", table[7, LEVELS[-1]][0] / 1e9)
    spice.emit("overlap_min_pct", float(np.min(ov)))
    for b in BANDS:
        spice.emit("f_b%d_lo_ghz" % b, f_lo[b] / 1e9)
        spice.emit("f_b%d_hi_ghz" % b, f_hi[b] / 1e9)
    kv = []
    for b in BANDS:
        for k in (1, 2, 3):
            lo, hi = LEVELS[k - 1], LEVELS[k + 1]
            s = (table[b, hi][0] - table[b, lo][0]) / (hi - lo) / 1e9
            kv.append(s)
            spice.emit("kvco_b%d_v%03d_ghz_v" % (b, round(LEVELS[k] * 100)), s)
            if LEVELS[k] == 0.40:
                spice.emit("kvco_b%d_ghz_v" % b, s)
    spice.emit("kvco_min_ghz_v", min(kv))
    spice.emit("kvco_max_ghz_v", max(kv))
    spice.emit("vring_err_max_mv", max(abs(vr - v) for (b, v), (f, vr, s) in table.items()) * 1e3)
    spice.emit("outp_swing_min_pct", min(s for (f, vr, s) in table.values()) / c["vdd"] * 100)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("ring bench failed: %s\n" % e)
        sys.exit(1)
