"""The cosim bench's own code (benches/cosim.py, benches/cosim_top.sv) on inputs with known
answers. One case runs the wrapper and the RTL in ngspice's d_cosim (Icarus) with ideal
sources, no transistors; the others run no simulator."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import cosim, loop
from model import spice

CASES = Path(__file__).parent / "cases"
TREF = loop.TREF
VDD = 0.7
HALF = VDD / 2


def _square(t, rises, high):
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + high)] = VDD
    return v


def _step(t, at, lvl=1):
    """0 before AT, LVL after (AT None: held at LVL from the start)."""
    if at is None:
        return np.full_like(t, VDD * lvl)
    return np.where(t >= at, VDD * lvl, 0.0)


def _wake(n_edges=20, move=None, twice=None, glitch=None):
    """A synthetic run: ref pin edges at 1 ns + j TREF, each control 70 ps after its wake edge
    (doc/logic.md), codes of band 5 and nsel 2 held. MOVE: {pin: edge} moves a pin's rise;
    TWICE: a pin that drops and rises again; GLITCH: a code that dips for 30 ps."""
    t = np.arange(0, 1e-9 + n_edges * TREF, 1e-12)
    r = [1e-9 + j * TREF for j in range(n_edges)]
    pins = {"t": t, "ref": _square(t, r, TREF / 2)}
    wake = dict(cosim.WAKE, **(move or {}))
    for n, e in wake.items():
        pins[n] = _step(t, r[e] + 70e-12)
    if twice:
        e = wake[twice]
        pins[twice][(t > r[e] + 1e-9) & (t < r[e] + 1.2e-9)] = 0.0
    for n, lvl in {"band2": 1, "band1": 0, "band0": 1, "nsel1": 1, "nsel0": 0}.items():
        pins[n] = _step(t, None, lvl)
    pins["preset"] = _step(t, None, 0)
    if glitch:
        pins[glitch][(t > r[5]) & (t < r[5] + 30e-12)] = VDD - pins[glitch][0]
    return t, pins, np.array(r)


CODES5 = {"band2": 1, "band1": 0, "band0": 1, "nsel1": 1, "nsel0": 0}


def _bad(checks):
    return sorted(n for n, ok, _ in checks if not ok)


def test_wake_as_specified_passes_every_check():
    t, pins, r = _wake()
    checks = cosim.control_checks(t, pins, r, HALF, codes=CODES5)
    assert len(checks) == len(cosim.WAKE) + 1 + len(CODES5)
    assert _bad(checks) == []


def test_a_control_a_cycle_late_twice_or_a_code_glitch_fails():
    t, pins, r = _wake(move={"cp_en": cosim.WAKE["cp_en"] + 1})
    assert _bad(cosim.control_checks(t, pins, r, HALF, codes=CODES5)) == ["cp_en"]
    t, pins, r = _wake(move={"ring_en": cosim.WAKE["ring_en"] - 1})
    assert _bad(cosim.control_checks(t, pins, r, HALF, codes=CODES5)) == ["ring_en"]
    t, pins, r = _wake(twice="div_run")
    assert _bad(cosim.control_checks(t, pins, r, HALF, codes=CODES5)) == ["div_run"]
    t, pins, r = _wake(glitch="band1")
    assert _bad(cosim.control_checks(t, pins, r, HALF, codes=CODES5)) == ["band1"]
    t, pins, r = _wake(glitch="preset")
    assert _bad(cosim.control_checks(t, pins, r, HALF, codes=CODES5)) == ["preset"]
    # the wrong band held: every code that differs fails
    codes = dict(CODES5, band0=0, band1=1)
    t, pins, r = _wake()
    assert _bad(cosim.control_checks(t, pins, r, HALF, codes=codes)) == ["band0", "band1"]


def test_an_edge_past_the_run_is_a_failure_not_a_skip():
    t, pins, r = _wake()
    checks = cosim.control_checks(t, pins, r[:cosim.WAKE["cp_en"]], HALF, codes=CODES5)
    assert "cp_en" in _bad(checks)


def test_status_checks():
    t = np.arange(0, 1e-9 + 20 * TREF, 1e-12)
    r = np.array([1e-9 + j * TREF for j in range(20)])
    st = {"ready": _step(t, 0.3e-9), "parked": _step(t, 0.3e-9) - _step(t, r[cosim.W] + 70e-12),
          "lol": _step(t, None, 0), "cal_fail": _step(t, None, 0),
          "ring_dead": _step(t, None, 0)}
    assert _bad(cosim.status_checks(t, st, r, HALF)) == []
    st2 = dict(st, ready=_step(t, None, 0), lol=_step(t, r[12]))
    assert _bad(cosim.status_checks(t, st2, r, HALF)) == ["lol", "ready"]
    # parked cleared a cycle late
    st3 = dict(st, parked=_step(t, 0.3e-9) - _step(t, r[cosim.W + 1] + 70e-12))
    assert _bad(cosim.status_checks(t, st3, r, HALF)) == ["parked"]


def test_count_ok_and_clean_run():
    r = np.arange(11) * TREF
    o = np.arange(0, 10 * TREF, TREF / 16) + 5e-12
    f = r[:-1] + TREF + 3e-12                  # fb 3 ps after each ref edge, from the second
    f = np.concatenate([[r[0] + 3e-12], f])
    assert cosim.count_ok(r, f, o) == 1
    assert cosim.count_ok(r, f, np.delete(o, 40)) == 0          # one outp edge missing
    assert cosim.count_ok(r, np.delete(f, 5), o) == 0           # one fb edge missing
    assert cosim.clean_run([1, 0, 1, 0, 0, 0]) == 3
    assert cosim.clean_run([0, 0]) == 2
    assert cosim.clean_run([0, 1]) == 0


def test_garbled_or_short_run_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        cosim.read_run(CASES / "garbled.data")
    p = tmp_path / "short.data"
    p.write_text("0 0 0 0\n1e-12 0 1e-12 0\n")
    with pytest.raises(spice.SpiceError):                       # 2 signals, not NCOLS
        cosim.read_run(p)
    with pytest.raises(spice.SpiceError):
        cosim.read_run(tmp_path / "missing.data")


def test_deck_wires_one_input_and_one_output_vector():
    c = {"corner": "tt", "vdd": VDD, "header": "/h.sp", "netlist": "/n.sp"}
    try:
        text = cosim.deck(c, 5, 0.39, cosim.stop_time(4))
    except FileNotFoundError as e:                              # the kit's cells: a failure
        pytest.fail("kit cells missing: %s" % e)
    cos = [ln for ln in text.splitlines() if ln.startswith("acos ")]
    assert len(cos) == 1
    ins, outs = cos[0].split("[")[1], cos[0].split("[")[2]
    assert ins.split("]")[0].split() == ["d_ref", "d_fb", "d_lup", "d_ldn"]
    assert len(outs.split("]")[0].split()) == len(cosim.CTLS) + len(cosim.STATUS)
    assert "delay=%g" % loop.CTL_LAG in text
    assert "in_low=0.35 in_high=0.35" in text
    # every control pin is driven from its dac node through the two inverters
    for n in cosim.CTLS:
        assert "%s_src" % n in text and "N%s_d2_n %s %s_b" % (n, n, n) in text
        assert "V%s_src" % n not in text                         # no source of its own
    assert ".ic v(xpll.vctrl)=0.390000" in text
    # the truncation tolerance set back before the transient (the bridges' trtol cut)
    lines = text.splitlines()
    i = [k for k, ln in enumerate(lines) if ln.startswith("tran ")]
    assert len(i) == 1 and lines[i[0] - 1] == "set xtrtol=%g" % cosim.XTRTOL


def _points(folder, name, bridge, xtrtol):
    """Time points of a 1 GHz sine into an RC (20 ns at a 1 ns largest step), with an
    adc_bridge on the capacitor's node (BRIDGE) and xtrtol set (XTRTOL, or None)."""
    deck = "\n".join(
        ["* trtol with and without an XSPICE bridge",
         "V1 a 0 SIN(0.5 0.5 1e9)", "R1 a b 1k", "C1 b 0 0.2p"]
        + (["aadc [b] [d_b] mv_adc",
            ".model mv_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-14 fall_delay=1e-14)"]
           if bridge else [])
        + [".control"] + (["set xtrtol=%g" % xtrtol] if xtrtol is not None else [])
        + ["tran 1p 20n 0 1n", "let npts = length(time)", "print npts",
           "echo mulvane_run_complete", ".endc", ".end", ""])
    return spice.run(deck, Path(folder) / name, name, measures=("npts",))["npts"]


def test_xtrtol_gives_the_bridged_deck_the_steps_of_the_plain_one(tmp_path):
    plain = _points(tmp_path, "plain", False, None)
    cut = _points(tmp_path, "cut", True, None)
    back = _points(tmp_path, "back", True, cosim.XTRTOL)
    assert cut > 1.5 * plain                 # ngspice's cut trtol with a bridge in the deck
    assert back == plain


def _run_wrapper_in_dcosim(folder, band=5, n_edges=18):
    """The wrapper and the RTL in d_cosim with ideal sources: ref and fb square, flags low."""
    vvp = cosim.compile_rtl(folder, band)
    t0 = cosim.T0
    deck = "\n".join([
        "* cosim wrapper with ideal sources",
        "Vref ref 0 PULSE(0 %g %g 20p 20p %g %g)" % (VDD, t0, TREF / 2 - 20e-12, TREF),
        "Vfb fb 0 PULSE(0 %g %g 20p 20p %g %g)" % (VDD, t0 + 1e-9, TREF / 2 - 20e-12, TREF),
        "Vlup lup 0 0", "Vldn ldn 0 0",
        "aadc [ref fb lup ldn] [d_ref d_fb d_lup d_ldn] mv_adc",
        ".model mv_adc adc_bridge(in_low=%g in_high=%g rise_delay=1e-14 fall_delay=1e-14)"
        % (HALF, HALF),
        "acos [d_ref d_fb d_lup d_ldn] [%s] mv_cosim"
        % " ".join("d_%d" % k for k in range(cosim.NCOLS - 8)),
        ".model mv_cosim d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=50p" % vvp.name,
        "adac [%s] [%s] mv_dac" % (" ".join("d_%d" % k for k in range(cosim.NCOLS - 8)),
                                   " ".join(list(cosim.CTLS) + ["st_" + s for s in cosim.STATUS])),
        ".model mv_dac dac_bridge(out_low=0 out_high=%g t_rise=20p t_fall=20p)" % VDD,
        ".control", "tran 10p %g" % (t0 + n_edges * TREF),
        "wrdata run.data v(ref) v(fb) v(fb) v(lup) v(ldn) v(ref) %s v(ref) v(ref)"
        % " ".join(["v(%s)" % n for n in cosim.CTLS] + ["v(st_%s)" % s for s in cosim.STATUS]),
        "echo mulvane_run_complete", ".endc", ".end", ""])
    spice.run(deck, folder, "wrap")
    return cosim.read_run(Path(folder) / "run.data")


def test_wrapper_in_dcosim_parks_then_wakes_on_the_logic_s_edges(tmp_path):
    d = _run_wrapper_in_dcosim(tmp_path)
    t = d["t"]
    assert t[-1] > cosim.T0 + 17 * TREF
    r = cosim.measure.edges(t, d["ref"], HALF)
    checks = cosim.control_checks(t, d, r, HALF, codes=CODES5)
    st = {s: d["st_" + s] for s in cosim.STATUS}
    checks += cosim.status_checks(t, st, r, HALF)
    assert _bad(checks) == [], [c for c in checks if not c[1]]
    # node k of the output vector is bit [k]: band 5 is 101 on band2, band1, band0
    i = np.searchsorted(t, r[0])
    assert [int(d[n][i] > HALF) for n in ("band2", "band1", "band0", "nsel1", "nsel0")] == \
        [1, 0, 1, 1, 0]
    # each control's logic edge 50 ps (d_cosim's delay) + 10 ps (half the dac's edge) after ref
    up = cosim.measure.edges(t, d["reg_en"], HALF)
    assert up[0] - r[cosim.W] == pytest.approx(60e-12, abs=12e-12)


def test_compile_failure_is_reported(tmp_path, monkeypatch):
    bad = tmp_path / "bad.sv"
    bad.write_text("module mulvane_cosim(input logic [0:3] din); syntax error here\n")
    monkeypatch.setattr(cosim, "WRAPPER", bad)
    with pytest.raises(cosim.CosimError):
        cosim.compile_rtl(tmp_path / "out", 5)
