"""The cosim bench's run: phase error at each compared reference edge, C1's voltage and vctrl
there (when the run's file has vctrl), and the control pins that the logic (RTL in d_cosim)
drove, against time.

Generator of doc/plots/cosim_tt.png (a generated file: rerun this script to remake it).
Usage:
  python3 benches/plot_cosim.py OUT.png RUN_DIR "title naming the run"
RUN_DIR is the cosim's run folder (cosim_bench/ in the loop bench's run at tt): cosim_err.csv
(benches/cosim.py) and cosim/cosim.data.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import cosim

PINS = ("reg_en", "ring_en", "div_run", "pfd_rstb", "cp_en", "st_rlup", "st_rldn", "st_locked")


def main(out, run_dir, title):
    p = Path(run_dir) / "cosim_err.csv"
    a = np.loadtxt(p, delimiter=",", ndmin=2)
    if a.shape[0] < 11 or a.shape[1] < 3:
        raise SystemExit("%s: too few cycles or columns" % p)
    d = cosim.read_run(Path(run_dir) / "cosim" / "cosim.data")
    t = d["t"] * 1e9
    fig, (ax0, ax) = plt.subplots(2, 1, figsize=(5.6, 4.4), sharex=True,
                                  gridspec_kw={"height_ratios": [1, 2]})
    vdd = float(np.max(d["ref"]))
    for k, n in enumerate(PINS):
        ax0.plot(t, d[n] / vdd * 0.8 + k, lw=0.8)
    ax0.set_yticks([k + 0.4 for k in range(len(PINS))])
    ax0.set_yticklabels([n.replace("st_r", "rtl ").replace("st_", "") for n in PINS],
                        fontsize=6)
    ax0.set_title(title, fontsize=7)
    ax0.grid(alpha=0.3)
    tr, err, vc = a[:, 0] * 1e9, a[:, 1] * 1e12, a[:, 2]
    ax.plot(tr, err, marker=".", lw=1, label="fb - ref at each reference edge")
    ax.axhspan(-20, 20, color="0.9", zorder=0, label="row: |error| <= 20 ps")
    ax.axvline(tr[-10], color="0.5", ls="--", lw=0.8, label="last ten cycles")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("phase error, fb lags + (ps)")
    ax.grid(alpha=0.3)
    ax2 = ax.twinx()
    ax2.plot(tr, vc * 1e3, color="tab:red", lw=0.8, alpha=0.6)
    if a.shape[1] > 3:
        ax2.plot(tr, a[:, 3] * 1e3, color="tab:red", lw=0.8, ls=":")
    ax2.set_ylabel("C1 (line), vctrl (dotted) at each edge (mV)", color="tab:red", fontsize=7)
    ax2.tick_params(axis="y", labelsize=7, colors="tab:red")
    ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
