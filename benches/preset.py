"""Preset bench: the path from vmid into the loop filter's C1 + C2, and vctrl's standby leakage.

Run by signoff from the repo root (env PYTHONPATH=. python3 benches/preset.py) at one corner.
One small deck, run four ways, of the blocks that touch vctrl at the top level: bias (its en is
reg_en), vmid, the charge pump (en = cp_en, up and dn low: the logic holds the detector in
reset during the preset), the loop filter with its preset gates, the regulator (its input
device is on vctrl) and the ring it feeds, held (ring_en = 0). Every control reaches its pin
through two kit inverters (benches/drive.py).

 path     .op with preset = 1 and reg_en = 1, a test current of +-10 uA into C1's node (c1,
          inside the filter) and none: path_ohm = dV(c1) / dI, the whole preset path that
          charges C1 (vmid's source, both vmid gates, the R bypass in parallel with R); the
          same into the vmid node: vmid_ohm, the vmid block's share.
 settle   transient from every node at 0 V: preset and reg_en rise together (the logic's cold
          start); settle_ns = preset's pin through vdd/2 to vctrl within 1 mV of its final
          value for good. The final value is the path run's vctrl (no test current), and the
          run must end within 0.2 mV of it.
 open     .op in operation (preset = 0, reg_en = 1), vctrl held at 0.40 V, +-1 uA into c1:
          r_open_ohm = dV(c1) / dI, the filter's R with the preset gates off, and r_open_pct,
          that over the netlist's R1 value times rfac (an off bypass leaves R alone).
 leak     .op in standby (preset = 0, reg_en = 0, cp_en = 0): vctrl held at 0.40 V by a source;
          leak_na = current out of vctrl into the blocks, split by block through 0 V ammeters.
 droop    transient in standby for 10 us from vctrl = c1 = 0.40 V: droop_mv = v(vctrl) at the
          start less at the end (into the filter's own C1 + C2).

Prints, each as `name = number`: path_ohm, vmid_ohm, settle_ns, vctrl_preset_v, leak_na, leak_lpf_na,
leak_cp_na, leak_reg_na, droop_mv, inject_mv (vctrl's step when preset falls at the end of the
settle run, the gates' charge injection), r_open_ohm, r_open_pct, cpu_s.
"""
import re
import os
import sys

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import spice
from benches import drive

I_TEST = 10e-6                  # test current into c1 for the path resistance
I_OPEN = 1e-6                   # test current into c1 for the filter's R in operation
T_PRESET = 10e-9                # preset and reg_en source edge (settle run)
T_SETTLE_END = 2.0e-6           # preset falls here: room for a path up to twice the row's
                                # 900 ns to show its figure (the bench fails, printing no
                                # figure, when vctrl is not within FINAL_TOL here); 5 us before,
                                # the same figures (doc/notes/startup-cpu.md)
T_SETTLE_STOP = 2.1e-6
V_LEAK = 0.40                   # vctrl of the standby runs
T_DROOP = 10e-6
SETTLE_TOL = 1e-3
FINAL_TOL = 0.2e-3


class BenchError(RuntimeError):
    """A measurement that can't give a trustworthy figure."""


def deck(c, title, waves, body, control, ic="", options="method=gear chgtol=1e-17"):
    """The blocks on vctrl; WAVES: level or steps for preset, reg_en, cp_en."""
    lines = ["* Mulvane preset bench: %s, corner %s" % (title, c["corner"]),
             spice.preamble(c).rstrip(), drive.kit_cells().rstrip(),
             "Vdd vdd 0 {vdd}"]
    for net in ("preset", "reg_en", "cp_en"):
        lines.append(drive.ctrl(net, waves[net]).rstrip())
    # the detector's outputs as the logic leaves them during the preset: up, dn low
    for net, lvl in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("ring_en", 0),
                     ("band2", 1), ("band1", 0), ("band0", 0)):
        lines.append(drive.ctrl(net, lvl).rstrip())
    lines += [
        "Xbias vdd 0 reg_en ib_cp ib_reg bias",
        "Xvmid vdd 0 preset vmid vmid",
        "* each block's vctrl pin through its own 0 V ammeter",
        "Vam_cp vctrl vc_cp 0",
        "Vam_lpf vctrl vc_lpf 0",
        "Vam_reg vctrl vc_reg 0",
        "Xcp vdd 0 up upb dn dnb cp_en ib_cp vc_cp cp",
        "Xlpf vdd 0 vc_lpf preset vmid lpf",
        "Xreg vdd 0 reg_en ib_reg vc_reg vring reg",
        "Xring vdd vring 0 ring_en band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 ring",
    ]
    for net in ("ib_cp", "ib_reg", "vmid", "vctrl", "vring", "p0", "n0", "p1", "n1", "p2",
                "n2", "p3", "n3"):
        lines.append("Cw_%s %s 0 {cwire}" % (net, net))
    lines.append(body.rstrip())
    if ic:
        lines.append(ic)
    lines += [".option " + options, ".control", control.rstrip(),
              "echo mulvane_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def path_run(c, folder):
    """(path resistance in Ohm, vctrl in preset with no test current)."""
    waves = {"preset": 1, "reg_en": 1, "cp_en": 0}
    body = "Itest 0 xlpf.c1 DC 0\nItest_m 0 vmid DC 0"
    # each op is a plot of its own: print each value where it is made
    control = """op
let v_0 = v(vctrl)
let c_0 = v(xlpf.c1)
print v_0 c_0
alter itest dc=%g
op
let c_p = v(xlpf.c1)
print c_p
alter itest dc=%g
op
let c_m = v(xlpf.c1)
print c_m
alter itest dc=0
alter itest_m dc=%g
op
let m_p = v(vmid)
print m_p
alter itest_m dc=%g
op
let m_m = v(vmid)
print m_m""" % (I_TEST, -I_TEST, I_TEST, -I_TEST)
    m = spice.run(deck(c, "path", waves, body, control), folder / "path", "path",
                  ("v_0", "c_0", "c_p", "c_m", "m_p", "m_m"))
    m["path_ohm"] = (m["c_p"] - m["c_m"]) / (2 * I_TEST)
    m["vmid_ohm"] = (m["m_p"] - m["m_m"]) / (2 * I_TEST)
    if abs(m["v_0"] - m["c_0"]) > 1e-4:
        raise BenchError("path: vctrl %.5f V and c1 %.5f V differ with no current in R"
                         % (m["v_0"], m["c_0"]))
    if not (0.2 < m["v_0"] < 0.6 and m["path_ohm"] > 0):
        raise BenchError("path: out of any sense: vctrl %g V, %g Ohm" % (m["v_0"], m["path_ohm"]))
    return m["path_ohm"], m["v_0"], m["vmid_ohm"]


def settle_run(c, folder, v_final):
    """(settle time in s, vctrl's step when preset falls, in V)."""
    waves = {"preset": [(0, 0), (T_PRESET, 1), (T_SETTLE_END, 0)],
             "reg_en": [(0, 0), (T_PRESET, 1)], "cp_en": 0}
    # 0.5 ns largest step: gear with a 1 ns step stopped at fast on a static node of the preset
    # pin's kit driver (doc/notes/preset-fast-timestep.md). The rshunt of 1e12 this run once
    # carried is gone since the disabled pump's floating nodes are parked in standby
    # (analog/cp.sp, standby parks; the note "cp: floating nodes of the disabled pump at
    # -40 C"); the decks run through at tt, slow and the cold crossing without it, and at fast
    # with the rerun below (putting the shunt back does not stop that: scratch run, 5c78248).
    ic = ".ic v(vctrl)=0 v(xlpf.c1)=0 v(vmid)=0 v(vring)=0"
    # a stop on the preset pin's driver node at 0.5 ns is run once more at a 0.1 ns largest
    # step: at fast, 114 ns in, the clean deck stops so with the pump's parks in, and so
    # does the patched copy of fault_circuit (its bypass PMOS gate on preset)
    for name, tmax in (("settle", "0.5n"), ("settle_fine", "0.1n")):
        control = """tran 0.1n %g 0 %s
linearize v(preset) v(vctrl)
wrdata settle.dat v(preset) v(vctrl)""" % (T_SETTLE_STOP, tmax)
        try:
            spice.run(deck(c, name, waves, "", control, ic), folder / name, name)
            break
        except spice.SpiceError:
            log = (folder / name / (name + ".log")).read_text(errors="replace").lower()
            if "timestep too small" not in log or name == "settle_fine":
                raise
    t, v_p, v_c = spice.read_wrdata(folder / name / "settle.dat", 2)
    if t[-1] < T_SETTLE_STOP * (1 - 1e-6) - 1e-9:
        raise BenchError("settle: run stopped at %g s" % t[-1])
    if abs(v_c[0]) > 1e-3:
        raise BenchError("settle: vctrl starts at %.4f V, not 0 V" % v_c[0])
    return settle_figures(t, v_p, v_c, v_final, c["vdd"] / 2)


def settle_figures(t, v_p, v_c, v_final, half):
    """From preset's first rise through HALF to |vctrl - V_FINAL| <= 1 mV for good, inside the
    preset; and vctrl's step when preset falls (5 ns after its fall less just before)."""
    rise = np.nonzero((v_p[:-1] < half) & (v_p[1:] >= half))[0]
    fall = np.nonzero((v_p[:-1] >= half) & (v_p[1:] < half))[0]
    if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise BenchError("settle: preset must rise once and then fall once (%d, %d)"
                         % (len(rise), len(fall)))
    k = rise[0]
    t_on = t[k] + (half - v_p[k]) * (t[k + 1] - t[k]) / (v_p[k + 1] - v_p[k])
    t_off = t[fall[0]]
    inside = (t >= t_on) & (t < t_off)
    tw, ew = t[inside], np.abs(v_c[inside] - v_final)
    if len(tw) < 10:
        raise BenchError("settle: too few samples in the preset")
    if ew[-1] > FINAL_TOL:
        raise BenchError("settle: %.3f mV from the final value when preset ends" % (ew[-1] * 1e3))
    out = np.nonzero(ew > SETTLE_TOL)[0]
    if len(out) == 0:
        raise BenchError("settle: vctrl within 1 mV from the start: not a settling run")
    settle = tw[out[-1] + 1] - t_on
    v_before = float(np.interp(t_off - 2e-9, t, v_c))
    v_after = float(np.interp(t_off + 5e-9, t, v_c))
    return settle, v_after - v_before


def r1_nominal(c):
    """The filter's R1 as written in the lpf subcircuit of the corner's netlist (Ohm, before
    rfac): the line `R1 vctrl c1 {VALUE*rfac}`."""
    text = open(c["netlist"]).read()
    m = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError("subcircuit lpf not found in the corner's netlist")
    r = re.search(r"^R1\s+vctrl\s+c1\s+\{\s*([0-9.]+)\s*([kK]?)\s*\*\s*rfac\s*\}",
                  m.group(0), re.M)
    if not r:
        raise BenchError("lpf: no line R1 vctrl c1 {value*rfac}")
    return float(r.group(1)) * (1e3 if r.group(2) else 1.0)


def open_run(c, folder):
    """The filter's resistance from c1 to vctrl in operation (preset = 0, reg_en = 1), vctrl
    held at V_LEAK: dV(c1) / dI for +-I_OPEN into c1 (Ohm)."""
    waves = {"preset": 0, "reg_en": 1, "cp_en": 0}
    body = "Vhold vctrl 0 %g\nItest 0 xlpf.c1 DC %g" % (V_LEAK, I_OPEN)
    control = """op
let o_p = v(xlpf.c1)
print o_p
alter itest dc=%g
op
let o_m = v(xlpf.c1)
print o_m""" % (-I_OPEN)
    m = spice.run(deck(c, "open", waves, body, control), folder / "open", "open", ("o_p", "o_m"))
    return (m["o_p"] - m["o_m"]) / (2 * I_OPEN)


def leak_run(c, folder):
    """Current out of vctrl (held at V_LEAK) in standby: (total, lpf, cp, reg) in A."""
    waves = {"preset": 0, "reg_en": 0, "cp_en": 0}
    body = "Vhold vctrl 0 %g" % V_LEAK
    control = """op
let l_cp = i(vam_cp)
let l_lpf = i(vam_lpf)
let l_reg = i(vam_reg)
print l_cp l_lpf l_reg"""
    # no rshunt: the disabled pump's amplifier and gate-stack nodes, which once floated on
    # femtoamperes at -40 C and stopped this point (doc/notes/preset-fast-timestep.md), are
    # parked at rails in standby (the note "cp: floating nodes of the disabled pump at -40 C")
    m = spice.run(deck(c, "leak", waves, body, control), folder / "leak", "leak",
                  ("l_cp", "l_lpf", "l_reg"))
    return m["l_cp"] + m["l_lpf"] + m["l_reg"], m["l_lpf"], m["l_cp"], m["l_reg"]


def droop_run(c, folder):
    """vctrl's fall over T_DROOP in standby from V_LEAK, on the filter's own capacitors (V)."""
    waves = {"preset": 0, "reg_en": 0, "cp_en": 0}
    control = """tran 1n %g 0 20n
linearize v(vctrl)
wrdata droop.dat v(vctrl)""" % T_DROOP
    ic = ".ic v(vctrl)=%g v(xlpf.c1)=%g" % (V_LEAK, V_LEAK)
    # no rshunt, as the leak point (the note "cp: floating nodes of the disabled pump at -40 C")
    spice.run(deck(c, "droop", waves, "", control, ic), folder / "droop", "droop")
    t, v = spice.read_wrdata(folder / "droop" / "droop.dat", 1)
    if t[-1] < T_DROOP * (1 - 1e-6) - 20e-9:
        raise BenchError("droop: run stopped at %g s" % t[-1])
    if abs(v[0] - V_LEAK) > 1e-4:
        raise BenchError("droop: vctrl starts at %.5f V, not %.3f V" % (v[0], V_LEAK))
    return float(v[0] - v[-1])


def main():
    c = spice.corner()
    folder = c["dir"] / "preset"
    path, v_final, vmid_ohm = path_run(c, folder)
    settle, inject = settle_run(c, folder, v_final)
    r_open = open_run(c, folder)
    r_nom = r1_nominal(c) * c["rfac"]
    leak, l_lpf, l_cp, l_reg = leak_run(c, folder)
    droop = droop_run(c, folder)
    spice.emit("path_ohm", path)
    spice.emit("vmid_ohm", vmid_ohm)
    spice.emit("settle_ns", settle * 1e9)
    spice.emit("vctrl_preset_v", v_final)
    spice.emit("inject_mv", inject * 1e3)
    spice.emit("r_open_ohm", r_open)
    spice.emit("r_open_pct", r_open / r_nom * 100)
    spice.emit("leak_na", leak * 1e9)
    spice.emit("leak_lpf_na", l_lpf * 1e9)
    spice.emit("leak_cp_na", l_cp * 1e9)
    spice.emit("leak_reg_na", l_reg * 1e9)
    spice.emit("droop_mv", droop * 1e3)
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, BenchError, ValueError) as e:
        sys.stderr.write("preset bench failed: %s\n" % e)
        sys.exit(1)
