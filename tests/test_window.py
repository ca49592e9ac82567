"""model/measure.py's lock level and window margin on curves with known answers (ring bench's
window_margin_mv)."""
import numpy as np
import pytest

from model import mulvane
from model.measure import MeasureError, lock_level, window_margin

LO, HI = 0.30, 0.50
F0 = 4e9


def curve(v):
    """A concave tuning curve with its root at f = F0 at v = 0.37 V exactly (a parabola)."""
    d = np.asarray(v, float) - 0.37
    return F0 * (1 + 2.5 * d - 3.0 * d ** 2)


def test_parabola_root_from_three_samples():
    v = [0.30, 0.41, 0.50]
    assert lock_level(v, curve(v), F0, LO, HI) == pytest.approx(0.37, abs=1e-9)


def test_root_between_refined_samples_any_order():
    v = [0.50, 0.366, 0.30, 0.41, 0.375]
    assert lock_level(v, curve(v), F0, LO, HI) == pytest.approx(0.37, abs=1e-9)


def test_two_samples_give_the_secant_root():
    # f = 4e9 (1 + 3 (v - 0.4)): a line, so the secant is exact
    v = np.array([0.35, 0.45])
    f = F0 * (1 + 3 * (v - 0.40))
    assert lock_level(v, f, F0, LO, HI) == pytest.approx(0.40, abs=1e-12)


def test_cubic_curve_refined_near_root_within_a_tenth_of_a_millivolt():
    # the parabola through 0.30 / 0.40 / 0.50 misses this root by millivolts; a sample 3 mV from
    # the root brings the local parabola within 0.1 mV
    def g(v):
        d = np.asarray(v, float) - 0.33
        return F0 * (1 + 2.0 * d - 6.0 * d ** 2 + 30 * d ** 3)
    coarse = [0.30, 0.40, 0.50]
    far = lock_level(coarse, g(coarse), F0, LO, HI)
    fine = coarse + [0.333]
    near = lock_level(fine, g(fine), F0, LO, HI)
    assert abs(far - 0.33) > 1e-3
    assert near == pytest.approx(0.33, abs=1e-4)


def test_lock_below_window_extrapolated_from_slope_at_edge():
    # a line reaching F0 at 0.27 V: samples at the edge and 20 mV inside it
    v = np.array([0.30, 0.32])
    f = F0 * (1 + 3 * (v - 0.27))
    got = lock_level(v, f, F0, LO, HI)
    assert got == pytest.approx(0.27, abs=1e-12)
    m, i = window_margin([0.36, got], LO, HI)
    assert m == pytest.approx(-0.03, abs=1e-12) and i == 1


def test_lock_above_window_extrapolated():
    v = np.array([0.40, 0.48, 0.50])
    f = F0 * (1 + 2 * (v - 0.53))
    assert lock_level(v, f, F0, LO, HI) == pytest.approx(0.53, abs=1e-12)


def test_root_outside_samples_that_stop_inside_window_fails():
    v = np.array([0.33, 0.35])
    f = F0 * (1 + 3 * (v - 0.31))
    with pytest.raises(MeasureError):
        lock_level(v, f, F0, LO, HI)


@pytest.mark.parametrize("v,f", [
    ([0.30, 0.40, 0.50], [4.2e9, 4.1e9, 4.3e9]),          # does not rise
    ([0.30, 0.40, 0.40], [3.9e9, 4.0e9, 4.1e9]),          # a level twice
    ([0.30, 0.40, 0.50], [3.9e9, float("nan"), 4.1e9]),   # not a number
    ([0.30, 0.40], [3.9e9, 4.0e9, 4.1e9]),                # unequal lengths
    ([0.30], [3.9e9]),                                    # one sample
])
def test_garbled_curve_fails(v, f):
    with pytest.raises(MeasureError):
        lock_level(v, f, F0, LO, HI)


def test_margin_picks_the_worst_in_either_order():
    levels = [0.33, 0.455, 0.41]            # 30 mV from the floor, 45 mV from the top
    m, i = window_margin(levels, LO, HI)
    assert m == pytest.approx(0.03) and i == 0
    m, i = window_margin(levels[::-1], LO, HI)
    assert m == pytest.approx(0.03) and i == 2
    m, i = window_margin([0.48, 0.34], LO, HI)          # the top is the nearer edge
    assert m == pytest.approx(0.02) and i == 0
    m, i = window_margin([0.34, 0.48], LO, HI)
    assert m == pytest.approx(0.02) and i == 1


@pytest.mark.parametrize("levels,lo,hi", [([], LO, HI), ([0.4, float("inf")], LO, HI),
                                          ([0.4], HI, LO)])
def test_margin_garbled_fails(levels, lo, hi):
    with pytest.raises(MeasureError):
        window_margin(levels, lo, hi)


# ---- the ring bench's window part on stand-in decks (no simulator) ----

def stand_in(a_per_c):
    """f(v, band, T) = 3 GHz x 1.06^band x (1 + A (T - 25)) + 10 GHz/V (v - 0.41): the lock
    at each temperature is known in closed form. The temperature is read from the deck's
    options (`.temp T` after the header), else the corner's."""
    def freq(c, folder, v, band, f_guess=None, name=None, options="", **kw):
        m = [ln for ln in options.splitlines() if ln.startswith(".temp ")]
        t = float(m[-1].split()[1]) if m else c["temp"]
        return (3.0e9 * 1.06 ** band * (1 + a_per_c * (t - 25)) + 10e9 * (v - 0.41), v, 0.7)
    return freq


def run_window(monkeypatch, tmp_path, capsys, temp, a_per_c):
    import benches.ring as ring
    from benches import vco
    c = {"dir": tmp_path, "vdd": 0.7, "corner": "x", "temp": temp}
    freq = stand_in(a_per_c)
    monkeypatch.setattr(vco, "freq", freq)
    monkeypatch.setattr(ring, "temp_checked", lambda *a: None)
    vmid = 0.41
    table = {(b, v): freq(c, None, v, b) for b in range(8) for v in (0.30, vmid, 0.50)}
    f_mid = np.array([table[b, vmid][0] for b in range(8)])
    ring.window(c, tmp_path, vmid, table, f_mid)
    return dict((k, float(v)) for k, v in
                (ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines()))


def lock(n, band, t, a_per_c):
    return 0.41 + (n * 250e6 - 3.0e9 * 1.06 ** band * (1 + a_per_c * (t - 25))) / 10e9


# the search's picks of 3 GHz x 1.06^band at 0.41 V; at N = 12 bands 4, 2 and 1 count above 64
# and band 0 exactly 64 (3.0 GHz), so the fourth trial picks band 0
BANDS = {12: 0, 14: 3, 16: 5}


def test_window_at_tt_both_ends(monkeypatch, tmp_path, capsys):
    a = 1.2e-3
    out = run_window(monkeypatch, tmp_path, capsys, 25.0, a)
    assert out["band_n14"] == 3
    worst = 1.0
    for n, b in BANDS.items():
        for t, key in ((-40, "tm40"), (25, "t25"), (125, "t125")):
            assert out["lock_n%d_v_%s" % (n, key)] == pytest.approx(lock(n, b, t, a), abs=2e-4)
            worst = min(worst, lock(n, b, t, a) - LO, HI - lock(n, b, t, a))
        slope = (lock(n, b, 125, a) - lock(n, b, -40, a)) / 165 * 1e3
        assert out["dvdt_n%d_mv_c" % n] == pytest.approx(slope, abs=0.01)
    assert out["window_margin_mv"] == pytest.approx(worst * 1e3, abs=0.2)


def test_window_hot_end_below_window_is_negative(monkeypatch, tmp_path, capsys):
    # from -40 C to 125 C with 3000 ppm/C every lock falls below 0.30 V; N = 14 (band 7) worst
    a = 3e-3
    out = run_window(monkeypatch, tmp_path, capsys, -40.0, a)
    assert "lock_n16_v_t25" not in out
    f_cold = [3.0e9 * 1.06 ** b * (1 - a * 65) for b in range(8)]
    worst = {}
    for n in (12, 14, 16):
        band = mulvane.band_search_pick(lambda b: f_cold[b], n)[0]
        v = lock(n, band, 125, a)
        assert v < LO
        assert out["lock_n%d_v_t125" % n] == pytest.approx(v, abs=2e-4)
        assert out["window_margin_n%d_mv" % n] == pytest.approx((v - LO) * 1e3, abs=0.2)
        worst[n] = (v - LO) * 1e3
    assert min(worst, key=worst.get) == 14
    assert out["window_margin_mv"] == pytest.approx(worst[14], abs=0.2)
