"""Generates doc/plots/phase_noise_slow.png: L(f) of the locked output by source at slow, an
estimate (model/jitter.py), from the JSON that jitter.save() writes in a run folder.

    PYTHONPATH=. python3 benches/plot_noise.py RUN_FOLDER/jitter/estimate.json doc/plots/phase_noise_slow.png ["RUN"]

RUN, when given, names the run that wrote the JSON (printed before the JSON's own line).

The PNG is generated: remake it with this command after the run it names; do not edit it.
"""
import json
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = (("ring", "ring (ISF, .noise)"), ("reg", "regulator (.noise)"), ("r", "filter R (4kTR)"),
          ("pump", "pump (.noise, duty)"), ("div_pfd", "dividers + PFD (budget, not run)"))


def main(src, dst, run=None):
    d = json.loads(open(src).read())
    f = np.asarray(d["f"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    ax.semilogx(f, d["l_ring_free"], "k:", lw=1, label="ring free-running")
    tot = np.zeros_like(f)
    for k, lab in LABELS:
        ax.semilogx(f, d["l_dbc"][k], lw=1.2, label="%s: %.2f ps" % (lab, d[k + "_ps"]))
        tot += 10 ** (np.asarray(d["l_dbc"][k]) / 10)
    ax.semilogx(f, 10 * np.log10(tot), "k", lw=1.8, label="sum: %.2f ps rms" % d["rj_ps"])
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(-160, -60)
    ax.grid(True, which="both", lw=0.3)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    label = (run + ": " if run else "") + d["run"]
    ax.set_title("Output phase noise by source at slow, an estimate (10 kHz-100 MHz)\n%s"
                 % "\n".join(textwrap.wrap(label, 100)), fontsize=7)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py ESTIMATE.json OUT.png [RUN]")
    main(*sys.argv[1:])
