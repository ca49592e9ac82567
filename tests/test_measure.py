"""model/measure.py on signals with known answers: edges, frequency, phase error, band overlap."""
import numpy as np
import pytest

from model.measure import MeasureError, edges, frequency, overlap_pct, phase_errors

PS = 1e-12
NS = 1e-9


def trapezoid(t, rises, falls, ramp, lo=0.0, hi=1.0):
    """A clock from LO to HI whose ramps start at RISES (up) and FALLS (down), RAMP long."""
    pts_t, pts_v = [t[0]], [lo]
    for r, f in zip(rises, falls):
        pts_t += [r, r + ramp, f, f + ramp]
        pts_v += [lo, hi, hi, lo]
    pts_t.append(t[-1])
    pts_v.append(lo)
    return np.interp(t, pts_t, pts_v)


# Ramps start off the 1 ps sample grid; rising and falling edges are placed asymmetrically
# (30 % duty) so that a swap of the two, or a fixed 50 % level, gives other times.
RISES = np.array([1.0003, 5.0003, 9.0003]) * NS
FALLS = np.array([2.2007, 6.2007, 10.2007]) * NS
RAMP = 200 * PS
T = np.arange(0, 12 * NS, 1 * PS)
CLK = trapezoid(T, RISES, FALLS, RAMP)


def test_edges_rising_at_known_times():
    got = edges(T, CLK, 0.25, rising=True)
    np.testing.assert_allclose(got, RISES + 0.25 * RAMP, rtol=0, atol=1e-16)


def test_edges_falling_at_known_times():
    # Falling through 0.25 happens 0.75 of the ramp after it starts: not the rising time.
    got = edges(T, CLK, 0.25, rising=False)
    np.testing.assert_allclose(got, FALLS + 0.75 * RAMP, rtol=0, atol=1e-16)


def test_edges_level_moves_the_crossing():
    up = edges(T, CLK, 0.8)
    np.testing.assert_allclose(up, RISES + 0.8 * RAMP, rtol=0, atol=1e-16)


def test_edges_sample_on_the_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.0])
    np.testing.assert_allclose(edges(t, v, 0.5, True), [1.0])
    np.testing.assert_allclose(edges(t, v, 0.5, False), [3.0])


def test_edges_rejects_unequal_arrays():
    with pytest.raises(MeasureError):
        edges(T[:-1], CLK, 0.5)


def test_frequency_of_a_sine():
    f0 = 4.0e9
    t = np.arange(0, 20 * NS, 5 * PS) + 1.7 * PS
    v = 0.35 + 0.35 * np.sin(2 * np.pi * f0 * t + 0.3)
    got = frequency(t, v, 0.35)
    assert got == pytest.approx(f0, rel=1e-5)


def test_frequency_of_an_unequal_duty_clock_counts_periods_not_edges():
    # 250 MHz, 30 % duty: counting both edges would read 500 MHz.
    rises = np.arange(1, 40, 4) * NS
    t = np.arange(0, 42 * NS, 2 * PS)
    v = trapezoid(t, rises, rises + 1.2 * NS, 30 * PS)
    assert frequency(t, v, 0.5) == pytest.approx(250e6, rel=1e-9)


def test_frequency_window():
    # 1 GHz for 10 ns, then 2 GHz: the window picks one part.
    t = np.arange(0, 20 * NS, 1 * PS)
    phase = np.where(t < 10 * NS, 1e9 * t, 10 + 2e9 * (t - 10 * NS))
    v = np.sin(2 * np.pi * phase + 0.1)
    assert frequency(t, v, 0.0, t_to=9.9 * NS) == pytest.approx(1e9, rel=1e-4)
    assert frequency(t, v, 0.0, t_from=10.1 * NS) == pytest.approx(2e9, rel=1e-4)


def test_frequency_of_a_flat_signal_fails():
    t = np.arange(0, 10 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 0.7), 0.35)


REF = np.arange(10) * 4 * NS + 1 * NS


def test_phase_error_fb_lagging_is_positive():
    err = np.array([12, 5, -7, 20, 0, 3, 1, -2, 8, 15]) * PS
    np.testing.assert_allclose(phase_errors(REF, REF + err), err, rtol=0, atol=1e-18)


def test_phase_error_fb_leading_is_negative():
    got = phase_errors(REF, REF - 150 * PS)
    np.testing.assert_allclose(got, np.full(10, -150 * PS), rtol=0, atol=1e-18)


def test_phase_error_swap_of_ref_and_fb_flips_the_sign():
    fb = REF + 40 * PS
    assert np.all(phase_errors(REF, fb) > 0)
    assert np.all(phase_errors(fb, REF) < 0)


def test_phase_error_of_two_clock_waveforms():
    # ref and fb as sampled clocks: fb lags by 37 ps, then leads by 23 ps.
    t = np.arange(0, 42 * NS, 1 * PS)
    rises = np.arange(10) * 4 * NS + 1.0004 * NS
    ref = trapezoid(t, rises, rises + 2 * NS, 20 * PS)
    lag = trapezoid(t, rises + 37 * PS, rises + 2 * NS, 20 * PS)
    lead = trapezoid(t, rises - 23 * PS, rises + 2 * NS, 20 * PS)
    r = edges(t, ref, 0.5)
    np.testing.assert_allclose(phase_errors(r, edges(t, lag, 0.5)), 37 * PS, rtol=0, atol=1e-16)
    np.testing.assert_allclose(phase_errors(r, edges(t, lead, 0.5)), -23 * PS, rtol=0,
                               atol=1e-16)


def test_phase_error_missing_fb_edge_fails():
    fb = np.delete(REF + 10 * PS, 4)
    with pytest.raises(MeasureError):
        phase_errors(REF, fb)


def test_phase_error_missing_fb_edge_with_large_error_fails():
    # With fb lagging 0.4 period, the edge before the gap is the nearest: still a miscount.
    fb = np.delete(REF + 1.6 * NS, 6)
    with pytest.raises(MeasureError):
        phase_errors(REF, fb)


def test_phase_error_extra_fb_edge_fails():
    # fb at twice the reference rate: each ref edge finds a fb edge close by.
    fb = np.sort(np.concatenate([REF + 10 * PS, REF + 2 * NS + 10 * PS]))
    with pytest.raises(MeasureError):
        phase_errors(REF, fb)


# Three bands of unequal width and unequal overlaps (GHz at the bottom / top of the window).
BOT = np.array([3.0, 3.3, 3.8])
TOP = np.array([3.5, 3.9, 4.4])
WANT = np.array([(3.5 - 3.3) / 3.3 * 100, (3.9 - 3.8) / 3.8 * 100])   # 6.06, 2.63


def test_overlap_ascending_bank():
    np.testing.assert_allclose(overlap_pct(BOT, TOP), WANT, rtol=1e-12)


def test_overlap_descending_bank():
    # A bank whose code 0 is the fastest band: the answer stays in rising frequency.
    np.testing.assert_allclose(overlap_pct(BOT[::-1], TOP[::-1]), WANT, rtol=1e-12)


def test_overlap_bottom_and_top_swapped():
    # A band whose frequency falls with the control: the pair comes in the other order.
    np.testing.assert_allclose(overlap_pct(TOP, BOT), WANT, rtol=1e-12)
    np.testing.assert_allclose(overlap_pct(TOP[::-1], BOT[::-1]), WANT, rtol=1e-12)


def test_overlap_worst_is_at_the_top_in_both_orders():
    assert np.argmin(overlap_pct(BOT, TOP)) == 1
    assert np.argmin(overlap_pct(BOT[::-1], TOP[::-1])) == 1
    assert min(overlap_pct(BOT[::-1], TOP[::-1])) == pytest.approx(2.6316, abs=1e-4)


def test_overlap_gap_is_negative():
    bot = np.array([3.0, 3.6, 3.8])
    top = np.array([3.5, 3.9, 4.4])
    got = overlap_pct(bot[::-1], top[::-1])
    np.testing.assert_allclose(got, [(3.5 - 3.6) / 3.6 * 100, (3.9 - 3.8) / 3.8 * 100],
                               rtol=1e-12)
    assert got[0] == pytest.approx(-2.7778, abs=1e-4)


def test_overlap_needs_two_good_bands():
    with pytest.raises(MeasureError):
        overlap_pct([3.0], [3.5])
    with pytest.raises(MeasureError):
        overlap_pct([3.0, 0.0], [3.5, 3.9])
    with pytest.raises(MeasureError):
        overlap_pct([3.0, np.nan], [3.5, 3.9])
