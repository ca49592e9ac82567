"""model/mulvane.py: closed forms against integration, lock, the search rule, the loop's figures,
flags of both signs, and parameter sets that must fail."""
import copy
import json
import math

import numpy as np
import pytest

from model import loop
from model import mulvane as m

CASE = "tests/cases/plant_tt.json"


def params():
    return m.load_params(CASE)


def test_filter_step_matches_fine_integration():
    # 40 uA for 300 ps into R 2 kOhm, C1 100 pF, C2 2.5 pF, from unequal node voltages
    r, c1, c2 = 2e3, 100e-12, 2.5e-12
    v, u, i, dt = 0.42, 0.40, 40e-6, 300e-12
    got = m.filter_step(v, u, i, dt, r, c1, c2)
    n = 200000
    h = dt / n
    vv, uu = v, u
    for _ in range(n):                     # forward Euler, fine steps
        ir = (vv - uu) / r
        vv, uu = vv + h * (i - ir) / c2, uu + h * ir / c1
    assert got[0] == pytest.approx(vv, abs=2e-6)
    assert got[1] == pytest.approx(uu, abs=2e-7)
    # charge is conserved exactly: C1 u + C2 v rises by I dt
    assert c1 * got[1] + c2 * got[0] == pytest.approx(c1 * u + c2 * v + i * dt, rel=1e-12)
    # the sign of the current: a current out of the node pulls vctrl down
    assert m.filter_step(v, u, -i, dt, r, c1, c2)[0] < v


def test_locked_plant_holds_phase():
    pl = m.Plant(params())
    ctl = pl.start_locked(6)
    errs, counts = [], []
    for _ in range(600):
        out = pl.cycle(ctl)
        counts.append(len(out["fb"]))
        if out["phase_err_s"] is not None:
            errs.append(out["phase_err_s"])
        assert out["lup"] == 0 and out["ldn"] == 0
    assert sum(counts) in (599, 600, 601)            # one fb edge a reference period
    assert max(abs(e) for e in errs[-100:]) < 2e-12
    assert out["f_ring"] == pytest.approx(4e9, rel=1e-4)


def test_preset_charges_from_zero_with_its_time_constant():
    p = params()
    pl = m.Plant(p)
    ctl = {"band": 4, "nsel": 2, "reg_en": 1, "ring_en": 0, "buf_en": 0, "cp_en": 0,
           "preset": 1, "div_run": 0, "pfd_rstb": 0}
    for _ in range(50):
        out = pl.cycle(ctl)
    tau = p["r_preset_ohm"] * (p["c1_f"] + p["c2_f"])
    t = 50 * p["tref_s"] - p["t_cq_s"]
    want = p["vmid_v"] * (1 - math.exp(-t / tau))
    assert out["vctrl"] == pytest.approx(want, rel=1e-6)
    assert out["fb"] == [] and out["f_ring"] == 0.0


def test_search_counts_match_the_plant():
    # in preset at vmid, ring and divider running, the fb count over 64 cycles is the count
    # that band_search_pick's rule takes from f_of_band
    p = params()
    pl = m.Plant(p)
    p["init_vctrl_v"] = p["vmid_v"]
    pl = m.Plant(p)
    base = {"band": 6, "nsel": 2, "reg_en": 1, "ring_en": 1, "buf_en": 1, "cp_en": 0,
            "preset": 1, "div_run": 0, "pfd_rstb": 0}
    pl.vr = p["vmid_v"] + p["reg_offset_v"]
    for _ in range(8):
        pl.cycle(base)
    run = dict(base, div_run=1)
    pl.cycle(run)
    n = sum(len(pl.cycle(run)["fb"]) for _ in range(64))
    want = math.floor(64 * pl.f_of_band(6) / 4e9)
    assert abs(n - want) <= 1


def bank(values_ghz):
    return lambda b: values_ghz[b] * 1e9


def test_search_rule_by_hand():
    # rising bank, 4 GHz between bands 5 and 6: 4 (slow) -> 6 (fast) -> 5 (slow)
    f = [3.0, 3.2, 3.4, 3.6, 3.8, 3.97, 4.2, 4.4]
    band, trials = m.band_search_pick(bank(f), 16)
    assert trials == [(4, 60), (6, 67), (5, 63)]
    assert band == 6                              # the one tried band at or above the target
    # 5 at 3.88 GHz (count 62), 6 at 4.05 (64): 64 counts as at the target
    f2 = list(f)
    f2[5], f2[6] = 3.88, 4.05
    band, trials = m.band_search_pick(bank(f2), 16)
    assert [b for b, _ in trials] == [4, 6, 5] and band == 6
    # 4 (slow) -> 2 ... : a falling walk, 3 fast and 4 fast: the slower of the two, 3
    f3 = [3.0, 3.2, 3.9, 4.05, 4.2, 4.4, 4.6, 4.8]
    band, trials = m.band_search_pick(bank(f3), 16)
    assert trials == [(4, 67), (2, 62), (3, 64)] and band == 3


def test_search_rule_ends_and_other_n():
    slow = [1.0 + 0.1 * b for b in range(8)]
    band, trials = m.band_search_pick(bank(slow), 16)
    assert [b for b, _ in trials] == [4, 6, 7] and band == 7      # none fast: the fastest tried
    fast = [6.0 + 0.1 * b for b in range(8)]
    band, trials = m.band_search_pick(bank(fast), 16)
    # all fast: 4, 2 and 1 at or above 64, so a fourth trial at band 0, the slowest tried
    assert [b for b, _ in trials] == [4, 2, 1, 0] and band == 0
    # N = 12: target 3 GHz; a bank falling with band number (reverse order) still follows the
    # rule's direction (fast -> lower band), and the pick is the lowest band number counted fast
    rev = [4.4 - 0.2 * b for b in range(8)]
    band, trials = m.band_search_pick(bank(rev), 12)
    assert [b for b, _ in trials] == [4, 2, 1, 0] and band == 0
    with pytest.raises(m.ModelError):
        m.band_search_pick(bank(slow), 15)


def test_search_fourth_trial_band0():
    # N = 16 (4 GHz): bands 4, 2, 1 count 75, 70, 67; band 0 at 4.05 GHz counts 64: at the
    # target, so the fourth trial's band 0 is the pick
    f = [4.05, 4.2, 4.4, 4.6, 4.7, 4.8, 4.9, 5.0]
    band, trials = m.band_search_pick(bank(f), 16)
    assert trials == [(4, 75), (2, 70), (1, 67), (0, 64)] and band == 0
    # band 0 at 3.97 GHz counts 63: below the target, so band 1 (67) stays the pick, after four
    # trials, though band 0's count is nearer 64
    f[0] = 3.97
    band, trials = m.band_search_pick(bank(f), 16)
    assert trials == [(4, 75), (2, 70), (1, 67), (0, 63)] and band == 1
    # band 1 below the target as the third trial: three trials, band 0 not tried, pick band 2
    f[1] = 3.98
    band, trials = m.band_search_pick(bank(f), 16)
    assert trials == [(4, 75), (2, 70), (1, 63)] and band == 2
    # band 1 reached as a third trial only through 4 and 2 both fast: 4 fast, 2 slow ends at 3
    f2 = [3.5, 3.6, 3.97, 4.1, 4.2, 4.3, 4.4, 4.5]
    band, trials = m.band_search_pick(bank(f2), 16)
    assert trials == [(4, 67), (2, 63), (3, 65)] and band == 3
    # band 4 slow: 6, then 5 (6 fast) or 7 (6 slow), three trials either way
    up = [3.0, 3.1, 3.2, 3.3, 3.9, 4.0, 4.1, 4.2]
    assert m.band_search_pick(bank(up), 16) == (5, [(4, 62), (6, 65), (5, 64)])
    up = [3.0, 3.1, 3.2, 3.3, 3.5, 3.6, 3.7, 3.8]
    assert m.band_search_pick(bank(up), 16) == (7, [(4, 56), (6, 59), (7, 60)])


def test_search_fourth_trial_at_n12_and_n14():
    # the same path at the lower ratios: floor(64 f / (N f_ref)) with N f_ref = 3.0 / 3.5 GHz
    f = [3.05, 3.2, 3.4, 3.6, 3.8, 4.0, 4.2, 4.4]
    assert m.band_search_pick(bank(f), 12) == (0, [(4, 81), (2, 72), (1, 68), (0, 65)])
    f14 = [3.45, 3.62, 3.8, 4.0, 4.2, 4.4, 4.6, 4.8]
    assert m.band_search_pick(bank(f14), 14) == (1, [(4, 76), (2, 69), (1, 66), (0, 63)])


def test_step_response_matches_loop_arithmetic():
    p = params()
    pl = m.Plant(p)
    ctl = pl.start_locked(6)
    for _ in range(64):
        pl.cycle(ctl)
    ref, fb = m.step_run(pl, ctl, 2e-12, before=64, after=2048)
    f = np.logspace(5, 8, 300)
    h = m.transfer_from_step(ref, fb, 2e-12, p["tref_s"], f)
    bw, pk = m.closed_loop_figures(f, np.abs(h))
    v = pl.lock_vctrl(6)
    icp = 0.5 * (pl.icp_curve_up(v) + pl.icp_curve_dn(v))
    fig = loop.closed_loop(icp, p["r_ohm"], p["c1_f"], p["c2_f"], pl.kvco(6, v), 16,
                           p["f_reg_hz"], None)
    assert bw / 1e6 == pytest.approx(fig["bw_mhz"], rel=0.15)
    assert pk == pytest.approx(fig["peaking_db"], abs=0.3)
    # half the pump current: the bandwidth must move well outside that tolerance
    p2 = dict(p, icp_up_a=[x / 2 for x in p["icp_up_a"]], icp_dn_a=[x / 2 for x in p["icp_dn_a"]])
    pl2 = m.Plant(p2)
    ctl2 = pl2.start_locked(6)
    ref2, fb2 = m.step_run(pl2, ctl2, 2e-12, before=64, after=2048)
    bw2, _ = m.closed_loop_figures(f, np.abs(m.transfer_from_step(ref2, fb2, 2e-12, 4e-9, f)))
    assert bw2 < 0.75 * bw


def test_flags_take_the_sign_of_the_error():
    p = params()
    for shift, want in ((-300e-12, (1, 0)), (300e-12, (0, 1)), (-40e-12, (0, 0))):
        pl = m.Plant(p)
        ctl = pl.start_locked(6)
        for _ in range(4):
            pl.cycle(ctl)
        # ref edge k+1 early by 300 ps: fb lags it, up is still high tau_w after ref -> lup
        out = pl.cycle(ctl, ref_shift_s=shift)
        out = pl.cycle(ctl, ref_shift_s=shift)
        assert (out["lup"], out["ldn"]) == want, (shift, out)
        if want == (1, 0):
            assert out["phase_err_s"] == pytest.approx(-shift, abs=20e-12)


def test_transfer_of_a_known_first_order_response():
    # fb phase follows ref with x_k = x_{k-1} + a (s - x_{k-1}): H(z) = a z / (z - (1 - a))
    a, tref, s = 0.1, 4e-9, 1e-12
    n = 400
    ref = [k * tref + (s if k >= 20 else 0) for k in range(n)]
    x, fb = 0.0, []
    for k in range(n):
        x = x + a * ((s if k >= 20 else 0.0) - x) if k >= 20 else 0.0
        fb.append(k * tref + x)
    f = np.array([1e5, 1e6, 5e6, 20e6])
    h = m.transfer_from_step(ref, fb, s, tref, f)
    z = np.exp(2j * np.pi * f * tref)
    assert np.allclose(h, a * z / (z - (1 - a)), rtol=1e-6, atol=1e-9)


def test_closed_loop_figures_by_hand():
    # |H| of a second-order loop with zeta = 1 peaks 10 log10(4/3) dB
    r, _ = loop.size(40e-6, 100e-12, 15e9, 16, 1.0, c2_ratio=0.0)
    f = np.logspace(4, 9, 5000)
    hm = np.abs(loop.response(f, 40e-6, r, 100e-12, 0.0, 15e9, 16))
    bw, pk = m.closed_loop_figures(f, hm)
    fig = loop.closed_loop(40e-6, r, 100e-12, 0.0, 15e9, 16)
    assert bw / 1e6 == pytest.approx(fig["bw_mhz"], rel=1e-3)
    assert pk == pytest.approx(10 * math.log10(4 / 3), abs=1e-3)
    with pytest.raises(m.ModelError):
        m.closed_loop_figures(f[:10], hm[:10])          # never falls 3 dB


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("r_ohm"),
    lambda p: p.update(c1_f=float("nan")),
    lambda p: p.update(tau_w_s=-1e-12),
    lambda p: p.update(icp_up_a=p["icp_up_a"][:-1]),
    lambda p: p["ring_curves"]["6"].update(f=list(reversed(p["ring_curves"]["6"]["f"]))),
    lambda p: p["ring_curves"].update({"9": p["ring_curves"]["6"]}),
    lambda p: p.update(vmid_v="0.41"),
])
def test_garbled_parameter_sets_fail(garble):
    raw = json.loads(open(CASE).read())
    bad = copy.deepcopy(raw)
    garble(bad)
    with pytest.raises(m.ModelError):
        m.Plant(bad)


def test_garbled_file_fails(tmp_path):
    q = tmp_path / "p.json"
    q.write_text(open(CASE).read()[:-40])
    with pytest.raises(m.ModelError):
        m.load_params(q)
    with pytest.raises(m.ModelError):
        m.load_params(tmp_path / "missing.json")


def test_controls_are_checked():
    pl = m.Plant(params())
    ctl = {"band": 4, "nsel": 2, "reg_en": 1, "ring_en": 0, "buf_en": 0, "cp_en": 0,
           "preset": 1, "div_run": 0}
    with pytest.raises(m.ModelError):
        pl.cycle(ctl)                                   # pfd_rstb missing
    with pytest.raises(m.ModelError):
        pl.cycle(dict(ctl, pfd_rstb=0, band=8))
