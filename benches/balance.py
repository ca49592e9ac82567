"""Balance bench: frequency shift of regulator + ring when the thresholds shift, one corner.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/balance.py). At the
band-centre control voltage (0.40 V) and in every band, three decks of benches/vco.py:
nominal; Vtn +30 mV with |Vtp| -30 mV; Vtn -30 mV with |Vtp| +30 mV. Each deck counts CYCLES
= 5 cycles (the last 5 of about 9.5 after the 1.5 ns settling), sized from the band below's
nominal frequency (the shifted decks from their own band's nominal).

The shift is applied from the bench with ngspice `alter` on the instance parameter delvtrand of
every transistor of the regulator (xreg) and the ring (xring), read from the corner's netlist.
Sign (measured, doc/notes/ring-delvtrand-sign.md): delvtrand +0.03 raises the current of both
device types, so Vtn +30 mV is nmos delvtrand = -0.03 and |Vtp| -30 mV is pmos delvtrand = +0.03.
The bias block and the buffers keep nominal thresholds: the bias only sets the regulator's tail
current (vring follows vctrl through the regulator's loop either way) and the buffers are
AC-coupled followers of the ring; neither sets the frequency.

Prints, each as `name = number`:
  shift_max_pct          worst |f_shifted / f_nominal - 1| over bands and both directions
  shift_b{k}_np_pct      band k, Vtn +30 mV / |Vtp| -30 mV (signed)
  shift_b{k}_pn_pct      band k, Vtn -30 mV / |Vtp| +30 mV (signed)
  f_b{k}_ghz             band k nominal at 0.40 V
  cpu_s                  CPU time of the bench and its simulators (last)
"""
import sys

from model import spice, measure
from benches import vco

VCTRL = 0.40
SHIFT = 0.030
BLOCKS = ("reg", "ring")                  # instances xreg, xring of the deck
CYCLES = 5              # counted cycles a deck (20 before 2026-12-24, 10 before 2026-12-25): the
                        # three decks of a band settle alike from the same start, so the shift
                        # is taken from the same cycles of each
HELD = 4.5              # a deck runs CYCLES + HELD cycles (at its guess) after the 1.5 ns
                        # settling and counts its last CYCLES (vco.freq runs CYCLES + 2.5): the
                        # decks of the whole run on 10ffef7, recounted, move no shift by more
                        # than 0.026 points, 16 to 17 % less simulated time
                        # (doc/notes/ring-cpu.md)
OPTIONS = vco.OPTIONS + " noopiter"
                        # every deck's operating point failed its direct Newton try and was
                        # found by gmin stepping: it goes there at once (the same point within
                        # 6 uV, half the operating point's CPU)


def sized(f_guess):
    """The guess that vco.freq takes for a run of CYCLES + HELD cycles at F_GUESS."""
    return f_guess * (CYCLES + 2.5) / (CYCLES + HELD)


def shifts(c, dvt_n, dvt_p):
    """{instance path: delvtrand} for every transistor of BLOCKS; nmos gets DVT_N, pmos DVT_P."""
    text = vco._netlist_text(c)
    out = {}
    for cell in BLOCKS:
        types = _types(text, cell)
        for name in vco.devices(c, cell):
            out["x%s.%s" % (cell, name)] = dvt_n if types[name] == "n" else dvt_p
    return out


def _types(text, cell):
    import re
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % cell, text, re.M | re.S | re.I)
    t = {}
    for ln in m.group(0).splitlines():
        w = ln.split()
        if ln[:1] in "Nn" and len(w) > 5:
            model = w[5].lower()
            if model.startswith("nmos"):
                t[w[0].lower()] = "n"
            elif model.startswith("pmos"):
                t[w[0].lower()] = "p"
            else:
                raise vco.BenchError("%s.%s: unknown model %s" % (cell, w[0], w[5]))
    return t


def main():
    c = spice.corner()
    folder = c["dir"] / "balance"
    # Vtn up = nmos delvtrand negative; |Vtp| down = pmos delvtrand positive (measured sign)
    np_up = vco.alter_lines(shifts(c, -SHIFT, +SHIFT))
    pn_up = vco.alter_lines(shifts(c, +SHIFT, -SHIFT))
    worst = 0.0
    # band 0's guess: 0.9 of vco.freq's default at 0.40 V (2.5 GHz), under band 0 at every
    # corner; each band above from the band below (f rises with the band)
    guess = 0.9 * 2.5e9
    for band in range(8):
        f0, _, _ = vco.freq(c, folder, VCTRL, band, name="b%d_nom" % band,
                            f_guess=sized(guess), options=OPTIONS, cycles=CYCLES)
        guess = f0
        # the shifted decks run within 1.3 % of f0 (0.7 to 1.3 % at the corners and crossings):
        # a guess 3 % low sizes their run (a run that holds too few cycles is run again, longer)
        f1, _, _ = vco.freq(c, folder, VCTRL, band, np_up, name="b%d_np" % band,
                            f_guess=sized(0.97 * f0), options=OPTIONS, cycles=CYCLES)
        f2, _, _ = vco.freq(c, folder, VCTRL, band, pn_up, name="b%d_pn" % band,
                            f_guess=sized(0.97 * f0), options=OPTIONS, cycles=CYCLES)
        s1 = (f1 / f0 - 1) * 100
        s2 = (f2 / f0 - 1) * 100
        spice.emit("f_b%d_ghz" % band, f0 / 1e9)
        spice.emit("shift_b%d_np_pct" % band, s1)
        spice.emit("shift_b%d_pn_pct" % band, s2)
        worst = max(worst, abs(s1), abs(s2))
    spice.emit("shift_max_pct", worst)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError) as e:
        sys.stderr.write("balance bench failed: %s\n" % e)
        sys.exit(1)
