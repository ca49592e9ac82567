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
