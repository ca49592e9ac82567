"""Ring bench: tuning range, band overlap, band steps and Kvco of regulator + ring + buffers.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/ring.py) at one corner.
Each point is a deck of benches/vco.py (bias, regulator, ring, both buffers under load; vctrl
through the filter's impedance), run one after another in $SIGNOFF_DIR: every band at three
levels, 0.30 V, the corner's vmid and 0.50 V (24 decks), plus one operating point of the vmid
block for the level.

vmid: the vmid block's own output at this corner (.op of analog/vmid.sp with preset = 1,
unloaded: the filter draws no DC current from it), so the steps are taken where the band search
takes its counts. Printed as vmid_v and as vmid_factor = vmid / vdd (about 0.587 at tt).

Kvco at vmid: the slope at vmid of the parabola through the three levels of the band (0.30 V,
vmid, 0.50 V). The tuning curve is concave with a near-linear slope over the window, so the
parabola's slope is its derivative there; the secant over +-100 mV would read the mean.

Prints, each as `name = number`:
  vmid_v, vmid_factor  the level of the step row and its ratio to vdd
  f_low_ghz            band 0 at vctrl = 0.30 V
  f_high_ghz           band 7 at vctrl = 0.50 V
  overlap_min_pct      least overlap of adjacent bands over the window (model/measure.overlap_pct)
  f_b{k}_lo_ghz, f_b{k}_hi_ghz   each band at 0.30 and 0.50 V
  f_b{k}_vmid_ghz      each band at vmid
  step_max_pct, step_min_pct     largest and smallest step between adjacent bands at vmid
                       (band_steps_pct), in per cent of the slower band of each pair
  kvco_b{k}_vmid_ghz_v           Kvco at vmid per band; kvco_vmid_min_ghz_v, _max_ghz_v
  band_n16, band_n12   the band the logic's search picks at vmid for N = 16 and N = 12
                       (model/mulvane.band_search_pick on the f at vmid; the search never
                       tries band 0, which only the closed-loop trial reaches)
  vring_err_max_mv     worst |mean vring - vctrl| while running (regulator tracking)
  outp_swing_min_pct   least outp swing over the table, % of vdd
  cpu_s                CPU time of the bench and its simulators (last)
Writes ring_f_table.csv (band, vctrl, vring, f) in $SIGNOFF_DIR.
"""
import sys

import numpy as np

from model import spice, measure, mulvane
from benches import vco

LO, HI = 0.30, 0.50          # the control window
BANDS = range(8)


def vmid_level(c):
    """vmid (V) of the vmid block at this corner: .op with preset = 1, output unloaded."""
    deck = vco.header(c, "vmid operating point") + """
Vdd vdd 0 {vdd}
Vp preset 0 {vdd}
Xvmid vdd 0 preset vmid vmid
.control
op
print v(vmid)
let vmid_v = v(vmid)
echo vmid_op = $&vmid_v
echo mulvane_run_complete
.endc
.end
"""
    m = spice.run(deck, c["dir"] / "ring" / "vmid_op", "vmid_op", ("vmid_op",))
    v = m["vmid_op"]
    if not LO < v < HI:
        raise vco.BenchError("vmid %.4f V outside the control window" % v)
    return v


def band_steps_pct(f):
    """Steps between adjacent bands, in band order: (f[k+1] / f[k] - 1) x 100 for a bank whose
    frequency rises with the band. A step that is not a rise (a band out of order) fails."""
    f = np.asarray(f, float)
    if f.ndim != 1 or len(f) < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("need two or more positive band frequencies")
    s = (f[1:] / f[:-1] - 1) * 100
    if np.any(s <= 0):
        raise measure.MeasureError("bands out of order: steps %s %%" % np.round(s, 2))
    return s


def parabola_slope(x, y, x0):
    """Slope at X0 of the parabola through three points (X, Y)."""
    if len(x) != 3 or len(set(x)) != 3:
        raise measure.MeasureError("need three distinct levels")
    return float(np.polyval(np.polyder(np.polyfit(x, y, 2)), x0))


def main():
    c = spice.corner()
    folder = c["dir"] / "ring"
    vmid = vmid_level(c)
    spice.emit("vmid_v", vmid)
    spice.emit("vmid_factor", vmid / c["vdd"])
    levels = (LO, vmid, HI)
    table = {}
    rows = ["band,vctrl_v,vring_v,f_ghz"]
    # f rises with the band and with vctrl: band 0 at the level below, or the band below at
    # this level, sizes each run (a low guess only lengthens it; the figure is the same)
    for i, v in enumerate(levels):
        for band in BANDS:
            guess = table[band - 1, v][0] if band else (table[0, levels[i - 1]][0] if i else None)
            table[band, v] = vco.freq(c, folder, v, band, f_guess=guess)
    for band in BANDS:
        for v in levels:
            f, vr, swing = table[band, v]
            rows.append("%d,%.4f,%.5f,%.6f" % (band, v, vr, f / 1e9))
    (c["dir"] / "ring_f_table.csv").write_text("\n".join(rows) + "\n")

    f_lo = np.array([table[b, LO][0] for b in BANDS])
    f_mid = np.array([table[b, vmid][0] for b in BANDS])
    f_hi = np.array([table[b, HI][0] for b in BANDS])
    ov = measure.overlap_pct(f_lo, f_hi)
    steps = band_steps_pct(f_mid)
    spice.emit("f_low_ghz", f_lo[0] / 1e9)
    spice.emit("f_high_ghz", f_hi[7] / 1e9)
    spice.emit("overlap_min_pct", float(np.min(ov)))
    spice.emit("step_max_pct", float(np.max(steps)))
    spice.emit("step_min_pct", float(np.min(steps)))
    kv = []
    for b in BANDS:
        spice.emit("f_b%d_lo_ghz" % b, f_lo[b] / 1e9)
        spice.emit("f_b%d_vmid_ghz" % b, f_mid[b] / 1e9)
        spice.emit("f_b%d_hi_ghz" % b, f_hi[b] / 1e9)
    for b in BANDS:
        k = parabola_slope(levels, [table[b, v][0] for v in levels], vmid) / 1e9
        kv.append(k)
        spice.emit("kvco_b%d_vmid_ghz_v" % b, k)
    spice.emit("kvco_vmid_min_ghz_v", min(kv))
    spice.emit("kvco_vmid_max_ghz_v", max(kv))
    for n in (16, 12):
        spice.emit("band_n%d" % n, mulvane.band_search_pick(lambda b: float(f_mid[b]), n)[0])
    spice.emit("vring_err_max_mv", max(abs(vr - v) for (b, v), (f, vr, s) in table.items()) * 1e3)
    spice.emit("outp_swing_min_pct", min(s for (f, vr, s) in table.values()) / c["vdd"] * 100)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("ring bench failed: %s\n" % e)
        sys.exit(1)
