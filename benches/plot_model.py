"""The model's figures as one small PNG (generated): closed-loop |H| at every reachable lock
point, and the phase error of a cold start under the logic's fixed timing, per corner.

Usage: PYTHONPATH=. python3 benches/plot_model.py OUT.png CORNER=path/plant.json [...]
(the plant.json files a model bench run wrote, or tests/cases/plant_<corner>.json).
"""
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import mulvane as mm
from benches import model as mb


def main(out, pairs):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.6, 3.0))
    f = np.logspace(5, 8, 300)
    for pair in pairs:
        corner, path = pair.split("=", 1)
        p = json.loads(open(path).read())
        picks = p.get("picks") or {}
        pts = sorted({(b, float(o)) for o, b in picks.items()}) or [(None, 0.0)]
        for band, off in pts:
            pl = mm.Plant(dict(p, reg_offset_extra_v=off))
            if band is None:
                band = mm.band_search_pick(pl.f_of_band, 16)[0]
            ctl = pl.start_locked(band)
            for _ in range(256):
                pl.cycle(ctl)
            ref, fb = mm.step_run(pl, ctl, mb.STEP_S)
            h = np.abs(mm.transfer_from_step(ref, fb, mb.STEP_S, p["tref_s"], f))
            a1.semilogx(f / 1e6, 20 * np.log10(h), lw=1,
                        label="%s b%d %+d mV" % (corner, band, round(off * 1e3)))
        t, errs = cold_trace(p)
        a2.plot(t * 1e6, np.array(errs) * 1e12, lw=0.8, label=corner)
    a1.axhline(-3, color="k", lw=0.5, ls=":")
    a1.set_xlabel("MHz")
    a1.set_ylabel("|H| dB")
    a1.set_ylim(-12, 3)
    a1.legend(fontsize=6)
    a1.set_title("closed loop, N = 16 (model)", fontsize=8)
    a2.set_xlabel("us from reset release")
    a2.set_ylabel("phase error ps")
    a2.set_ylim(-300, 300)
    a2.legend(fontsize=6)
    a2.set_title("cold start, fixed timing (model)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def cold_trace(p):
    """(t, phase error) of mb.coldstart_sched's run: the same steps, recorded."""
    errs = []
    orig = mm.Plant.cycle

    def rec(self, ctl, ref_shift_s=0.0):
        o = orig(self, ctl, ref_shift_s)
        errs.append(o["phase_err_s"])
        return o
    mm.Plant.cycle = rec
    try:
        mb.coldstart_sched(p)
    finally:
        mm.Plant.cycle = orig
    t = np.arange(1, len(errs) + 1) * p["tref_s"]
    e = [np.nan if x is None else x for x in errs]
    return t, e


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
