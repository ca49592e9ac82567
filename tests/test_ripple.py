"""Tests of the ripple bench's measurement (model/ripple.py) on synthetic clocks with known answers."""
import math

import numpy as np
import pytest

from model import ripple as mr

F0 = 4e9
T0 = 5e-9          # the ripple's start: vdd = V + A sin(2 pi fm (t - T0))
A = 5e-3


def clock(fm, df, t_stop, drift=0.0, phase_t0=T0):
    """Rising edges of a clock at F0 whose frequency is F0 + DF sin(2 pi fm (t - T0)) + DRIFT t:
    the edges solve cycles(t) = k by Newton's method."""
    w = 2 * math.pi * fm

    def cycles(t):
        return F0 * t - df / w * np.cos(w * (t - phase_t0)) + 0.5 * drift * t * t

    def freq(t):
        return F0 + df * np.sin(w * (t - phase_t0)) + drift * t

    k = np.arange(1, int(cycles(t_stop)))
    e = k / F0
    for _ in range(30):
        e = e - (cycles(e) - k) / freq(e)
    return e


@pytest.mark.parametrize("fm", [10e6, 30e6, 100e6, 250e6])
def test_known_modulation(fm):
    """2 MHz peak at fm, in phase with vdd's sine: F / vdd's phasor = 2 MHz / 5 mV, real."""
    df = 2e6
    periods = 2
    e = clock(fm, df, 7e-9 + periods / fm + 1e-9)
    f0, big_f = mr.fm_from_periods(e, fm, 7e-9, 7e-9 + periods / fm, min_periods=periods)
    k = big_f / mr.ripple_phasor(A, fm, T0)
    assert abs(f0 / F0 - 1) < 1e-5
    assert abs(k.real * A / df - 1) < 0.003, k
    assert abs(k.imag * A / df) < 0.003, k
    # time error: the integral, 90 degrees later, df / (2 pi fm f0) peak
    x = mr.tie_from_fm(big_f, fm, f0)
    assert abs(abs(x) / (df / (2 * math.pi * fm * F0)) - 1) < 0.003
    assert abs(mr.tie_pp(x) / (2 * df / (2 * math.pi * fm * F0)) - 1) < 0.003


def test_sign_of_the_time_error():
    """Frequency up through the first quarter period: edges early there (x < 0 at the peak of
    vdd's sine, t = T0 + 1/(4 fm) ... the time error is the integral, so at T0 + 1/(2 fm) it is
    most negative)."""
    fm, df = 30e6, 3e6
    e = clock(fm, df, 80e-9)
    f0, big_f = mr.fm_from_periods(e, fm, 7e-9, 7e-9 + 2 / fm, min_periods=2)
    x = mr.tie_from_fm(big_f, fm, f0)
    t = T0 + 0.5 / fm + 2 / fm
    xt = (x * np.exp(2j * math.pi * fm * t)).real
    assert xt == pytest.approx(-abs(x), rel=1e-3)


def test_drift_is_not_modulation():
    """A frequency ramp of 0.2 % over the window with no ripple reads under 1 kHz of FM."""
    fm = 30e6
    e = clock(fm, 0.0, 80e-9, drift=F0 * 2e-3 / 70e-9)
    _, big_f = mr.fm_from_periods(e, fm, 7e-9, 7e-9 + 2 / fm, min_periods=2)
    assert abs(big_f) < 1e3


def two_tone_clock(tones, t_stop):
    """Rising edges of a clock at F0 whose frequency is F0 + sum of DF sin(2 pi fm (t - T0))
    over TONES [(fm, df)] (the bench's 100 and 250 MHz deck)."""
    def cycles(t):
        return F0 * t - sum(df / (2 * math.pi * fm) * np.cos(2 * math.pi * fm * (t - T0))
                            for fm, df in tones)

    def freq(t):
        return F0 + sum(df * np.sin(2 * math.pi * fm * (t - T0)) for fm, df in tones)

    k = np.arange(1, int(cycles(t_stop)))
    e = k / F0
    for _ in range(30):
        e = e - (cycles(e) - k) / freq(e)
    return e


def test_two_tones_in_one_record_read_apart():
    """100 MHz at 2 MHz peak and 250 MHz at 3 MHz peak on one clock, 20 ns from 7 ns: each
    tone, fitted with the other, reads its own amplitude and phase (in phase with vdd)."""
    tones = [(100e6, 2e6), (250e6, 3e6)]
    e = two_tone_clock(tones, 30e-9)
    for fm, df in tones:
        others = [f for f, _ in tones if f != fm]
        _, big_f = mr.fm_from_periods(e, fm, 7e-9, 27e-9, min_periods=20e-9 * fm, others=others)
        k = big_f / mr.ripple_phasor(A, fm, T0)
        assert abs(k.real * A / df - 1) < 0.003, (fm, k)
        assert abs(k.imag * A / df) < 0.003, (fm, k)
    # a tone given as its own other is refused
    with pytest.raises(mr.RippleError):
        mr.fm_from_periods(e, 100e6, 7e-9, 27e-9, min_periods=2, others=[100e6])


def test_half_and_double_modulation_tell_apart():
    fm = 100e6
    a = clock(fm, 1e6, 40e-9)
    b = clock(fm, 2e6, 40e-9)
    _, fa = mr.fm_from_periods(a, fm, 7e-9, 27e-9, min_periods=2)
    _, fb = mr.fm_from_periods(b, fm, 7e-9, 27e-9, min_periods=2)
    assert abs(fb) / abs(fa) == pytest.approx(2.0, rel=1e-3)


def test_closed_loop_combination():
    x_div, x_out = 1e-12 * (1 + 1j), 1e-12 * (1.2 + 1j)
    assert mr.closed_loop_tie(x_div, x_out, 0.0) == x_out            # loop open
    assert mr.closed_loop_tie(x_div, x_out, 1.0) == pytest.approx(0.2e-12)   # in band
    # equal buffers: (1 - H) times the open-loop error
    h = 0.3 - 0.4j
    assert mr.closed_loop_tie(x_div, x_div, h) == pytest.approx((1 - h) * x_div)


def test_worst_in_both_orders():
    assert mr.worst([1.0, 3.0, 2.0]) == (1, 3.0)
    assert mr.worst([3.0, 1.0, 2.0]) == (0, 3.0)
    assert mr.worst([2.0, 1.0, 3.0]) == (2, 3.0)
    with pytest.raises(mr.RippleError):
        mr.worst([])
    with pytest.raises(mr.RippleError):
        mr.worst([1.0, float("nan")])


def test_bad_records_fail():
    fm = 30e6
    e = clock(fm, 1e6, 80e-9)
    with pytest.raises(mr.RippleError):           # a window shorter than the periods asked
        mr.fm_from_periods(e, fm, 7e-9, 7e-9 + 1 / fm, min_periods=2)
    with pytest.raises(mr.RippleError):           # too few edges
        mr.fm_from_periods(e[:10], fm, 0, 1)
    bad = e.copy()
    bad[100] = bad[99]                            # edges that don't rise
    with pytest.raises(mr.RippleError):
        mr.fm_from_periods(bad, fm, 7e-9, 7e-9 + 2 / fm)
    with pytest.raises(mr.RippleError):           # a missed cycle
        mr.fm_from_periods(np.delete(e, 200), fm, 7e-9, 7e-9 + 2 / fm)
    g = e.copy()
    g[50] = np.nan                                # garbled
    with pytest.raises(mr.RippleError):
        mr.fm_from_periods(g, fm, 7e-9, 7e-9 + 2 / fm)


def test_dft_reads_a_known_tone():
    """3 mV at 30 MHz with a phase of 40 degrees and an offset, over two whole periods."""
    fm = 30e6
    t = np.linspace(5e-9, 5e-9 + 2 / fm, 4001)
    p = 3e-3 * np.exp(1j * math.radians(40))
    x = 0.4 + (p * np.exp(2j * math.pi * fm * t)).real + 1e-3 * np.cos(2 * math.pi * 3 * fm * t)
    got = mr.dft(t, x, fm)
    assert abs(got - p) < 1e-3 * abs(p)
    assert abs(mr.dft(t, x, 2 * fm)) < 1e-6
    with pytest.raises(mr.RippleError):
        mr.dft(t[:2], x[:2], fm)


def test_alias_of_a_tone_sampled_at_the_reference():
    assert mr.alias(10e6, 250e6) == pytest.approx(10e6)
    assert mr.alias(240e6, 250e6) == pytest.approx(10e6)
    assert mr.alias(260e6, 250e6) == pytest.approx(10e6)
    assert mr.alias(125e6, 250e6) == pytest.approx(125e6)
    assert mr.alias(250e6, 250e6) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(mr.RippleError):
        mr.alias(10e6, 0.0)


def test_bench_decks_hold_every_tone_in_whole_periods():
    """The bench's ripple transients (benches/ripple.py DECKS): every judged tone in exactly one
    deck, each fitted over whole periods of every tone of its deck."""
    from benches import ripple as rb
    tones = [fm for fs, _ in rb.DECKS for fm in fs]
    assert sorted(tones) == sorted(rb.FREQS)
    for fs, t_win in rb.DECKS:
        for fm in fs:
            n = fm * t_win
            assert n >= 1 - 1e-9 and abs(n - round(n)) < 1e-6, (fm, t_win)
