"""The buffer bench's recovery measure and the preset bench's settling measure, on signals
with known answers."""
import numpy as np
import pytest

from benches import buffer, preset
from model.measure import MeasureError

NS = 1e-9
PS = 1e-12
VDD = 0.7
T = np.arange(0, 30 * NS, 1 * PS)


def clock(t, period, duty_of_t, swing_of_t, t_start):
    """A clock of PERIOD from T_START whose duty and swing (share of VDD) follow the given
    functions of each cycle's start; low before T_START. 20 ps ramps."""
    v = np.zeros_like(t)
    ramp = 20 * PS
    k = 0
    while True:
        a = t_start + k * period
        if a + period > t[-1]:
            break
        d, s = duty_of_t(a), swing_of_t(a)
        pts_t = [a, a + ramp, a + d * period, a + d * period + ramp]
        pts_v = [0.0, s * VDD, s * VDD, 0.0]
        w = (t >= a) & (t < a + period)
        v[w] = np.interp(t[w], pts_t, pts_v)
        k += 1
    return v


def test_recovery_finds_the_first_of_three_good_cycles():
    # duty 30 % until 6.1 ns, then 50 %; full swing throughout: the first good cycle starts
    # at the first edge at or after 6.1 ns (ramps start at 1 + 0.25 k ns; vdd/2 is 10 ps in)
    v = clock(T, 250 * PS, lambda a: 0.30 if a < 6.1 * NS else 0.50, lambda a: 1.0, 1 * NS)
    rec, d_ss = buffer.recovery_time(T, v, 0.5 * NS, VDD, 5 * NS)
    assert d_ss == pytest.approx(0.50, abs=0.01)
    assert rec == pytest.approx(6.25 * NS + 10 * PS - 0.5 * NS, abs=2 * PS)


def test_recovery_needs_full_swing_too():
    # duty right from the start, but the swing is 80 % of vdd until 9 ns
    v = clock(T, 250 * PS, lambda a: 0.5, lambda a: 0.8 if a < 9 * NS else 1.0, 1 * NS)
    rec, _ = buffer.recovery_time(T, v, 0.0, VDD, 5 * NS)
    assert rec == pytest.approx(9.0 * NS + 10 * PS, abs=2 * PS)


def test_recovery_one_good_cycle_is_not_enough():
    # a single good cycle at 3 ns inside a bad stretch does not count
    v = clock(T, 250 * PS, lambda a: 0.5 if (abs(a - 3 * NS) < 1 * PS or a >= 8 * NS) else 0.35,
              lambda a: 1.0, 1 * NS)
    rec, _ = buffer.recovery_time(T, v, 0.0, VDD, 5 * NS)
    assert rec == pytest.approx(8.0 * NS + 10 * PS, abs=2 * PS)


def test_recovery_never_good_fails():
    v = clock(T, 250 * PS, lambda a: 0.5, lambda a: 0.5, 1 * NS)
    with pytest.raises(MeasureError):
        buffer.recovery_time(T, v, 0.0, VDD, 5 * NS)


def test_recovery_flat_record_fails():
    with pytest.raises(MeasureError):
        buffer.recovery_time(T, np.zeros_like(T), 0.0, VDD, 5 * NS)


def preset_wave(t, t_on, t_off, tau, v_final, v0=0.0):
    p = np.where((t >= t_on) & (t < t_off), 0.7, 0.0)
    v = np.where(t < t_on, v0, v_final + (v0 - v_final) * np.exp(-(t - t_on) / tau))
    return p, v


US = 1e-6
TS = np.arange(0, 3 * US, 0.5 * NS)


def test_settle_of_an_exponential():
    # 1 mV of 0.38 V: ln(380) tau
    p, v = preset_wave(TS, 0.1 * US, 2.5 * US, 100 * NS, 0.38)
    s, inj = preset.settle_figures(TS, p, v, 0.38, 0.35)
    assert s == pytest.approx(np.log(380) * 100 * NS, abs=1 * NS)
    assert inj == pytest.approx(0.0, abs=1e-9)


def test_settle_scales_with_tau_both_ways():
    p, v1 = preset_wave(TS, 0.1 * US, 2.5 * US, 60 * NS, 0.38)
    _, v2 = preset_wave(TS, 0.1 * US, 2.5 * US, 120 * NS, 0.38)
    s1, _ = preset.settle_figures(TS, p, v1, 0.38, 0.35)
    s2, _ = preset.settle_figures(TS, p, v2, 0.38, 0.35)
    assert s2 / s1 == pytest.approx(2.0, rel=0.02)


def test_settle_sees_the_injection_step():
    p, v = preset_wave(TS, 0.1 * US, 2.5 * US, 100 * NS, 0.38)
    v = v + np.where(TS >= 2.5 * US + 1 * NS, 3e-3, 0.0)
    _, inj = preset.settle_figures(TS, p, v, 0.38, 0.35)
    assert inj == pytest.approx(3e-3, abs=1e-5)


def test_settle_not_reached_fails():
    p, v = preset_wave(TS, 0.1 * US, 2.5 * US, 1 * US, 0.38)
    with pytest.raises(preset.BenchError):
        preset.settle_figures(TS, p, v, 0.38, 0.35)


def test_settle_without_preset_pulse_fails():
    p, v = preset_wave(TS, 0.1 * US, 2.5 * US, 100 * NS, 0.38)
    with pytest.raises(preset.BenchError):
        preset.settle_figures(TS, np.zeros_like(TS), v, 0.38, 0.35)
