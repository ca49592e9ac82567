"""The pump bench's spur extraction on signals with known answers."""
import numpy as np
import pytest

from benches import pump
from model.measure import MeasureError

F = 250e6


def ripple(amp, trend=0.0, phase=0.3, cycles=8, extra=None):
    t = np.sort(np.concatenate([np.linspace(0, cycles / F, cycles * 317),
                                np.random.default_rng(1).uniform(0, cycles / F, 500)]))
    x = 0.4 + trend * t + amp * np.sin(2 * np.pi * F * t + phase)
    if extra:
        x = x + extra(t)
    return t, x


def test_tone_planted_amplitude():
    t, x = ripple(1e-3)
    assert pump.tone(t, x, F, 0, 8 / F) == pytest.approx(1e-3, rel=1e-3)


def test_tone_ignores_trend_and_harmonic():
    t, x = ripple(0.5e-3, trend=2e3, extra=lambda t: 2e-3 * np.sin(2 * np.pi * 2 * F * t))
    assert pump.tone(t, x, F, 0, 8 / F) == pytest.approx(0.5e-3, rel=2e-3)


def test_tone_two_unequal_tones_both_ways():
    # the tone at F is picked, not the larger one at 3F, in either order of size
    for a1, a3 in ((1e-4, 1e-3), (1e-3, 1e-4)):
        t, x = ripple(a1, extra=lambda t: a3 * np.sin(2 * np.pi * 3 * F * t))
        assert pump.tone(t, x, F, 0, 8 / F) == pytest.approx(a1, rel=3e-3)


def test_spur_known_value():
    # 25 GHz/V x 1 mV / (2 x 250 MHz) = 0.05 -> -26.02 dBc; a factor 2 in ripple is 6 dB
    assert pump.spur_dbc(25e9, 1e-3, F) == pytest.approx(-26.0206, abs=1e-3)
    assert pump.spur_dbc(25e9, 2e-3, F) - pump.spur_dbc(25e9, 1e-3, F) == pytest.approx(6.0206,
                                                                                       abs=1e-3)


def test_bad_windows_fail():
    t, x = ripple(1e-3)
    with pytest.raises(MeasureError):
        pump.tone(t, x, F, 0, 7.5 / F)          # not whole periods
    with pytest.raises(MeasureError):
        pump.tone(t, x, F, 0, 9 / F)            # past the samples
    with pytest.raises(MeasureError):
        pump.spur_dbc(25e9, 0.0, F)             # no ripple: no figure, never -inf


def test_settle_time_known_answers():
    import numpy as np
    from benches.pump import settle_time
    from model.measure import MeasureError
    t = np.linspace(0, 100e-9, 101)
    # half the value until 30 ns, then back: settles at 30 ns after t0 = 0
    x = np.where(t < 30e-9, 0.5, 1.0)
    assert settle_time(t, x, 1.0, 0.0) == pytest.approx(30e-9)
    # within 5 % from the start: 0
    assert settle_time(t, np.full_like(t, 1.02), 1.0, 0.0) == 0.0
    # a late excursion past 5 % counts: last outside sample at 70 ns -> 71 ns
    y = np.ones_like(t)
    y[70] = 1.06
    assert settle_time(t, y, 1.0, 0.0) == pytest.approx(71e-9)
    # still outside at the end: fails
    with pytest.raises(MeasureError):
        settle_time(t, np.where(t < 100e-9, 1.0, 0.5), 1.0, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, x, 0.0, 0.0)


def test_moving_mean_known_answers():
    import numpy as np
    from benches.pump import moving_mean
    t = np.linspace(0, 20e-9, 201)
    # a constant stays itself; a 1 ps spike of 1000 averages to ~0.25 over 4 ns
    tm, m = moving_mean(t, np.full_like(t, 2.0), 4e-9)
    assert np.allclose(m, 2.0) and tm[0] == pytest.approx(4e-9)
    x = np.zeros_like(t)
    x[100] = 1.0
    tm, m = moving_mean(t, x, 4e-9)
    assert m.max() == pytest.approx(0.1e-9 / 4e-9, rel=0.05)


def _fake_ring(monkeypatch, f40, kv=12e9):
    """kvco() on a stand-in ring: f(v, band) = f40[band] + kv (v - 0.40); records the runs."""
    runs = []

    def freq(c, folder, v, band, f_guess=None, cycles=None, **kw):
        runs.append((round(v, 3), band))
        return f40[band] + kv * (v - pump.V_LOCK), 0.0, 0.0
    monkeypatch.setattr(pump.vco, "_netlist_text", lambda c: ".subckt ring a b\n.ends\n")
    monkeypatch.setattr(pump.vco, "freq", freq)
    return runs


@pytest.mark.parametrize("first", [3.0e9, 3.3e9, 3.62e9, 3.9e9, 4.3e9])
def test_kvco_band_search_finds_the_scan_band(monkeypatch, tmp_path, first):
    # bands 6.5 % apart: the bisection takes the band that the scan of all eight took, and
    # runs the slope decks in it and its neighbours only
    f40 = [first * 1.065 ** b for b in range(8)]
    runs = _fake_ring(monkeypatch, f40)
    kv, measured = pump.kvco({"dir": tmp_path})
    assert measured == 1 and kv == pytest.approx(12e9)
    near = int(np.argmin(np.abs(np.array(f40) - 16 * F)))
    slope_bands = sorted({b for v, b in runs if v != pump.V_LOCK})
    assert slope_bands == sorted({max(near - 1, 0), near, min(near + 1, 7)})
    assert len([r for r in runs if r[0] == pump.V_LOCK]) <= 4


def test_kvco_fails_when_the_bands_run_do_not_rise(monkeypatch, tmp_path):
    # the search runs bands 4, 6 and 5: band 6 below band 5
    f40 = [3.0e9, 3.2e9, 3.4e9, 3.6e9, 3.8e9, 4.3e9, 4.1e9, 4.6e9]
    _fake_ring(monkeypatch, f40)
    with pytest.raises(MeasureError):
        pump.kvco({"dir": tmp_path})
