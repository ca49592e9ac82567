"""Bench drivers: every digital control and the reference reach a block through inverters of
the kit's cells.

A bench never ties a block's control pin to an ideal source. Each control is a source with
real edges (20 ps) driving two inverters in series, so the pin sees a cell's output impedance
and edge. The inverters are the kit's INVx1 (controls) and INVx2 (clocks) written plainly: the
same devices (fins, L) with the cell's extracted capacitance lumped at its pins and its sub-ohm
wire resistors left out. They were written so to rule out the extracted cells' sub-nodes when
trap stopped with "timestep too small" at the fast corner; that stop turned out to come from
the divider buffer's first edges after buf_en, and a 2 ps largest step is what mends it
(doc/notes/loop-timestep.md). Since this change the model bench's ring-start deck did not find
its operating point at fast: a numerical stop of that deck, not the drivers' (the same operating
point is found with a 1 TOhm shunt, which that deck now takes; doc/notes/model-fast-start-op.md).
The kit's own extracted cells
are still available (kit_cells()) for a deck that wants them; PLAIN_INV below is the same INVx2
as a subcircuit, used by clock_edges().
"""
import os
import re
from pathlib import Path

EDGE = 20e-12  # source edge before the kit inverters; the pin sees the cell's own edge


KIT_INVS = ("INVx1", "INVx2", "INVx3", "INVx4", "INVx5", "INVx6", "INVx8")


def kit_cells(names=KIT_INVS):
    """Text of the kit's LVT standard cells NAMES (default: the inverters), ready for a deck.

    The kit's extracted netlist writes its transistors as M instances, which ngspice does not
    bind to the OSDI BSIM-CMG model ("model type mismatch"); here each device line is renamed
    to an N instance without its W= (BSIM-CMG takes nfin), and each cell comes with its
    parasitic sub-circuits (PM_<cell>%...).
    """
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"
    if not p.is_file():
        raise FileNotFoundError(p)
    want = tuple("%s_ASAP7_75t_L" % n for n in names)
    out, keep, found = [], False, set()
    for line in p.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            sub = line.split()[1]
            base = sub[3:].split("%")[0] if sub.startswith("PM_") else sub
            keep = base in want
            if keep and not sub.startswith("PM_"):
                found.add(sub)
        if keep:
            if line[:1] in ("m", "M"):
                line = "N" + re.sub(r"\s[wW]=\S+", "", line)
            out.append(line)
            if line.lower().startswith(".ends"):
                keep = False
    missing = [w for w in want if w not in found]
    if missing:
        raise FileNotFoundError("kit cells not in %s: %s" % (p, ", ".join(missing)))
    return "\n".join(out) + "\n"


# The kit's INVx1 and INVx2 (asap7sc7p5t_28_L.sp): fins of each device, and the sums of the
# extracted capacitance on the input net (%A), the output net (%Y) and between them (cc_), fF.
PLAIN = {"x1": (3, 0.130, 0.113, 0.080), "x2": (6, 0.230, 0.046, 0.146)}


def _cells(net, vdd_net, size):
    """The two inverters between NET's source (NET_src) and the pin NET: the kit's INV<size>
    written plainly (see the module's text), as flat devices so a deck needs no subcircuit."""
    fins, ca, cy, cay = PLAIN[size]
    out = []
    for k, (a, y) in enumerate((("%s_src" % net, "%s_b" % net), ("%s_b" % net, net)), 1):
        d = "%s_d%d" % (net, k)
        out += ["N%s_n %s %s 0 0 nmos_lvt nfin=%d l=20n" % (d, y, a, fins),
                "N%s_p %s %s %s %s pmos_lvt nfin=%d l=20n" % (d, y, a, vdd_net, vdd_net, fins),
                "C%s_a %s 0 %gf" % (d, a, ca),
                "C%s_y %s 0 %gf" % (d, y, cy),
                "C%s_ay %s %s %gf" % (d, a, y, cay)]
    return "\n".join(out) + "\n"


def ctrl(net, wave, vdd_net="vdd", size="x1"):
    """A control pin NET driven through two inverters (the kit's INV cell, written plainly) from the source WAVE.

    WAVE is either a level (0 or 1) or a list of (time_s, level) steps; levels swing 0..vdd.
    """
    if isinstance(wave, (int, float)):
        src = "V%s_src %s_src 0 {%s*vdd}\n" % (net, net, int(bool(wave)))
    else:
        pts = []
        last = int(bool(wave[0][1])) if wave and wave[0][0] <= 0 else 0
        pts.append("0 {%d*vdd}" % last)
        for t, lvl in wave:
            lvl = int(bool(lvl))
            if t <= 0:
                continue
            pts.append("%.12g {%d*vdd}" % (t, last))
            pts.append("%.12g {%d*vdd}" % (t + EDGE, lvl))
            last = lvl
        src = "V%s_src %s_src 0 PWL(%s)\n" % (net, net, " ".join(pts))
    return src + _cells(net, vdd_net, size)


def clock(net, period, delay=0.0, vdd_net="vdd", size="x2"):
    """A square clock NET (50 % duty, 20 ps source edges) through two inverters (as ctrl())."""
    src = ("V%s_src %s_src 0 PULSE(0 {vdd} %.6g %.3g %.3g %.6g %.6g)\n"
           % (net, net, delay, EDGE, EDGE, period / 2 - EDGE, period))
    return src + _cells(net, vdd_net, size)


def clock_steps(net, steps, delay=0.0, invert=False, vdd_net="vdd", size="x2"):
    """A square clock NET whose period steps: STEPS is a list of (period, cycles).

    Each period is a 50 % duty cycle with 20 ps source edges (shorter when the half period is
    under 60 ps), the first rising source edge at DELAY; INVERT gives the complement (falling
    where the other rises). Through two inverters, as clock(). Returns (text, rises): the
    source's rising-edge start times of the uninverted clock, one per cycle.
    """
    lo, hi = ("{vdd}", "0") if invert else ("0", "{vdd}")
    pts = ["0 %s" % lo]
    rises = []
    t = delay
    for period, cycles in steps:
        edge = min(EDGE, period / 6)
        for _ in range(int(cycles)):
            rises.append(t)
            pts += ["%.9g %s" % (t, lo), "%.9g %s" % (t + edge, hi),
                    "%.9g %s" % (t + period / 2, hi), "%.9g %s" % (t + period / 2 + edge, lo)]
            t += period
    src = "V%s_src %s_src 0 PWL(%s)\n" % (net, net, " ".join(pts))
    return src + _cells(net, vdd_net, size), rises


# ---- The reference clock of the whole-loop deck: hand-written inverters, no parasitic sub-nodes
#
# The kit's INVx2 is an extracted netlist: each device terminal hangs on sub-nodes joined by
# 0.03 to 20 Ohm wire resistors with 0.004 to 0.09 fF to ground. In the whole-PLL deck at fast
# (-40 C) trap stopped with "timestep too small" on one of those sub-nodes of the reference
# driver (doc/notes/loop-timestep.md). PLAIN_INV is the same cell with the same fins and gate
# length, its extracted capacitance lumped at its pins and its sub-ohm wires left out: the same
# source impedance and edge, with no sub-node of femto-second time constant.
PLAIN_INV = """* INVx2 of the kit, written plainly (benches/drive.py): same fins and L, caps lumped at the pins
.subckt mulvane_drv_invx2 vss vdd a y
Nn y a vss vss nmos_lvt nfin=6 l=20n    $ INVx2: two fingers of 3 fins
Np y a vdd vdd pmos_lvt nfin=6 l=20n    $ same
Ca a vss 0.23f                          $ input net's extracted capacitance (sum of the cell's %A caps)
Cy y vss 0.046f                         $ output net's (sum of the %Y caps)
Cay a y 0.146f                          $ input-output coupling (sum of the cell's cc_ caps)
.ends mulvane_drv_invx2
"""


def clock_edges(net, rises, high, vdd_net="vdd"):
    """A clock NET whose rising source edges start at the times RISES (s), each HIGH s long.

    Source edges are EDGE (20 ps); the pin NET follows through two PLAIN_INV cells (include
    PLAIN_INV in the deck). A rise before the last fall has ended plus one EDGE of low time is
    an error: the waveform must stay a clock. Used where a clock must move its phase (a step of the reference).
    """
    rises = [float(r) for r in rises]
    if not rises or rises[0] <= 0:
        raise ValueError("clock_edges: rises must be positive times")
    if any(b - a < high + 3 * EDGE for a, b in zip(rises, rises[1:])):
        raise ValueError("clock_edges: a rise before the clock's last fall has ended")
    pts = ["0 0"]
    for r in rises:
        pts += ["%.12g 0" % r, "%.12g {vdd}" % (r + EDGE),
                "%.12g {vdd}" % (r + EDGE + high), "%.12g 0" % (r + 2 * EDGE + high)]
    src = "V%s_src %s_src 0 PWL(%s)\n" % (net, net, " ".join(pts))
    return (src +
            "X%s_d1 0 %s %s_src %s_b mulvane_drv_invx2\n" % (net, vdd_net, net, net) +
            "X%s_d2 0 %s %s_b %s mulvane_drv_invx2\n" % (net, vdd_net, net, net))
