"""Regulator-and-ring decks: the oscillator as the loop sees it, for the ring, balance, buffer
and wake benches (and any bench that needs f(vctrl, band) at a corner).

One deck = bias (resistor-referenced currents) + regulator + ring + its four buffers, at the
corner of $SIGNOFF_HEADER, with every control (bias/regulator en, ring en, band bits) through kit
inverters (benches/drive.py) and vctrl from a DC source through the loop filter's impedance:
R = 1.5 kOhm (x rfac) into the filter's shunt capacitor C2 = 2.5 pF (x cfac). The buffers are
those of the top level: on p0/n0 the output buffer (outp/outn) and a dummy, on p2/n2 the
divider's buffer (dclk/dclkb) and the Q buffer (outq/outqn). The output, Q and dummy buffers
drive 20 fF each side, the divider's buffer a 2 fF stand-in for the div2 clock pin. Each local
net of the deck carries {cwire}, as in the top level.

The deck solves its operating point with the bias and the regulator enabled and the ring held
(ring en low: p0 low, n0 high), so vring starts settled; ring en rises at T_RUN and the
frequency is taken from the rising edges of outp (vdd/2) after SETTLE. Transient: trap, 5 ps
maximum step (about 50 steps a cycle at 4 GHz), reltol 1e-4. Step check (tt, vctrl 0.40 V,
band 7, freq() with step 5 ps and 1 ps): 4.4529 and 4.4633 GHz, -0.23 % at 5 ps.
"""
import re
from pathlib import Path

import numpy as np

from model import spice, measure
from benches import drive

R_SRC = "1.975k"        # loop-filter resistor seen by vctrl (times rfac), as in lpf.sp
C_SRC = "2.5p"          # loop-filter shunt capacitor on vctrl (times cfac)
C_OUT = "20f"           # the link's load on each output of the output buffer
C_DIV = "2f"            # div2 clock pin stand-in on the divider buffer's outputs
T_RUN = 0.1e-9          # ring en source edge (the pin follows through two kit inverters)
SETTLE = 1.5e-9         # after T_RUN, before the first counted edge
CYCLES = 20             # counted cycles
STEP = 5e-12            # maximum time step
RING_NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")
LOCAL_NETS = ("vctrl", "vring", "ib_cp", "ib_reg", "outp", "outn", "dclk", "dclkb", "outq",
              "outqn", "dmp", "dmn")


class BenchError(RuntimeError):
    """A measurement that can't give a trustworthy figure."""


def bits(band):
    if not 0 <= band <= 7:
        raise BenchError("band %r outside 0..7" % band)
    return (band >> 2) & 1, (band >> 1) & 1, band & 1


def header(c, title):
    return "* Mulvane %s, corner %s\n" % (title, c["corner"]) + spice.preamble(c) + drive.kit_cells()


def devices(c, cell):
    """Names (lower case) of the transistors in subcircuit CELL of $SIGNOFF_NETLIST's files."""
    text = _netlist_text(c)
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % re.escape(cell), text, re.M | re.S | re.I)
    if not m:
        raise BenchError("subcircuit %s not found in the corner's netlist" % cell)
    names = [ln.split()[0].lower() for ln in m.group(0).splitlines()
             if ln[:1] in "Nn" and len(ln.split()) > 5]
    if not names:
        raise BenchError("no transistors in subcircuit %s" % cell)
    return names


def _netlist_text(c):
    """Text of $SIGNOFF_NETLIST with its .include files, one level deep."""
    p = Path(c["netlist"])
    text = p.read_text(errors="replace")
    out = [text]
    for inc in re.findall(r"^\.include\s+\"?([^\s\"]+)", text, re.M | re.I):
        q = Path(inc)
        if not q.is_absolute():
            q = p.parent / q
        if q.is_file():
            out.append(q.read_text(errors="replace"))
    return "\n".join(out)


def alter_lines(shifts):
    """ngspice `alter` lines for {instance path: delvtrand}; path like 'xring.nm_n_p0'."""
    return "".join("alter @n.%s[delvtrand]=%.6g\n" % (p, v) for p, v in sorted(shifts.items()))


OPTIONS = ".option method=trap reltol=1e-4"


def deck(c, vctrl, band, tstop, alters="", probes=("outp",), ring_en=None, en=None,
         start_ops=True, step=STEP, title="regulator and ring", options=OPTIONS):
    """Bias + regulator + ring + four buffers; vctrl from a DC source through the filter's R, C2.

    ALTERS: ngspice control lines run before the transient (delvtrand shifts). RING_EN / EN:
    level or list of (time, level) for drive.ctrl; default: en high, ring en rising at T_RUN.
    PROBES: nodes written to wave.dat (v(node) for each).
    """
    b2, b1, b0 = bits(band)
    if ring_en is None:
        ring_en = [(0, 0), (T_RUN, 1)]
    if en is None:
        en = 1
    wr = " ".join("v(%s)" % p for p in probes)
    cw = "".join("Cw_%s %s 0 {cwire}\n" % (n, n) for n in LOCAL_NETS + RING_NODES)
    tran = "tran %g %g 0 %g%s" % (step, tstop, step, "" if start_ops else " uic")
    return header(c, title) + """
Vdd vdd 0 {vdd}
%s%s%s%s%s
* bias: ib_reg feeds the regulator; the pump's diode as a 4-fin 2x-L NMOS
Xbias vdd 0 en ib_cp ib_reg bias
Nd_cp ib_cp ib_cp 0 0 nmos_lvt nfin=4 l=42n
* vctrl: DC source through the loop filter's resistor into its shunt capacitor
Vc vcs 0 %.6g
Rc vcs vctrl {%s*rfac}
Cc2 vctrl 0 {%s*cfac}
Xreg vdd 0 en ib_reg vctrl vring reg
Xring vdd vring 0 ring_en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 ring
* next stages: output and Q buffers into the link's 20 fF, divider buffer into the div2 clock
* pin, the dummy on p0/n0 loaded as the Q buffer
Xbout vdd 0 en p0 n0 outp outn buf
Xbdiv vdd 0 en p2 n2 dclk dclkb buf
Xbq vdd 0 en p2 n2 outq outqn buf
Xbdum vdd 0 en p0 n0 dmp dmn buf
Cop outp 0 {%s*cfac}
Con outn 0 {%s*cfac}
Cdp dclk 0 {%s*cfac}
Cdn dclkb 0 {%s*cfac}
Coq outq 0 {%s*cfac}
Coqn outqn 0 {%s*cfac}
Cdmp dmp 0 {%s*cfac}
Cdmn dmn 0 {%s*cfac}
* wire load of the deck's local nets, as in the top level
%s* reltol 1e-4: at fast (-40 C) the default 1e-3 stopped trap with "timestep too small" on a
* static kit-inverter node (doc/notes/ring-fast-timestep.md); a deck may take other options
%s
.control
%s%s
wrdata wave.dat %s
echo mulvane_run_complete
.endc
.end
""" % (drive.ctrl("en", en), drive.ctrl("ring_en", ring_en), drive.ctrl("band2", b2),
       drive.ctrl("band1", b1), drive.ctrl("band0", b0), vctrl, R_SRC, C_SRC,
       C_OUT, C_OUT, C_DIV, C_DIV, C_OUT, C_OUT, C_OUT, C_OUT, cw, options, alters, tran, wr)


def freq(c, folder, vctrl, band, alters="", name=None, f_guess=None, step=STEP, options=OPTIONS,
         cycles=CYCLES):
    """Frequency (Hz) of the running ring at VCTRL and BAND: CYCLES cycles of outp after SETTLE.

    Returns (f, mean vring over the counted window, outp swing). The run is sized from F_GUESS
    (default: a low bound); a run that holds too few cycles is run again, longer.
    """
    name = name or "f_v%03d_b%d" % (round(vctrl * 1000), band)
    guess = f_guess or max(0.8e9, 1.0e9 + 15e9 * (vctrl - 0.30))
    late = 0.0      # a ring that starts slowly (ff, -40 C, 0.30 V: ~9 ns) gets its start added
    for attempt in range(3):
        tstop = T_RUN + SETTLE + late + (cycles + 2.5) / guess
        sub = Path(folder) / name
        spice.run(deck(c, vctrl, band, tstop, alters, probes=("outp", "vring", "p0"), step=step,
                       options=options), sub, name)
        t, outp, vring, p0 = spice.read_wrdata(sub / "wave.dat", 3)
        if t[-1] < tstop * (1 - 1e-6) - step:
            raise BenchError("%s: run stopped at %g s of %g s" % (name, t[-1], tstop))
        e = measure.edges(t, outp, c["vdd"] / 2, True)
        e = e[e >= T_RUN + SETTLE]
        if len(e) >= cycles + 1:
            e = e[-(cycles + 1):]       # the last edges: the running ring, past any slow start
            f = cycles / (e[-1] - e[0])
            w = (t >= e[0]) & (t <= e[-1])
            swing = float(np.max(outp[w]) - np.min(outp[w]))
            return f, float(np.mean(vring[w])), swing
        if len(e) < 3:
            if attempt == 2:
                raise BenchError("%s: ring not running (%d edges of outp after settling, "
                                 "three runs)" % (name, len(e)))
            # not started yet (ss, -40 C, 0.30 V: ~60 ns): the next run twice as long
            late = max(late, 2 * (tstop - T_RUN - SETTLE))
            name = name + "_long"
            continue
        # the rate of the last edges (the running ring), and the delay before its first edge
        d = np.diff(e[-min(len(e), 6):])
        guess = 0.8 / float(np.median(d))
        late = max(late, float(e[0] - (T_RUN + SETTLE)))
        name = name + "_long"
    raise BenchError("%s: too few cycles after three runs" % name)
