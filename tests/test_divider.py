"""benches/divider.py's count check and release timing on synthetic clocks with known answers."""
import numpy as np
import pytest

from benches.divider import check_chain, release_sample
from model.measure import MeasureError

PS = 1e-12


def square(t, rises, width, ramp=5 * PS):
    """0..1 pulses starting at RISES, WIDTH long (ramps of RAMP)."""
    pts_t, pts_v = [t[0]], [0.0]
    for r in rises:
        pts_t += [r, r + ramp, r + width, r + width + ramp]
        pts_v += [0.0, 1.0, 1.0, 0.0]
    pts_t.append(t[-1])
    pts_v.append(0.0)
    return np.interp(t, pts_t, pts_v)


# Two segments: 250 ps (4 GHz) from 0, then 125 ps (8 GHz) from 20 ns; release at 1.1 ns.
REL = 1.1e-9
EDGES = list(np.arange(0.2e-9, 20e-9, 250 * PS)) + list(np.arange(20.2e-9, 36e-9, 125 * PS))
EDGES = np.array(EDGES)
SEGS = [(0.2e-9, 4e9), (20.2e-9, 8e9)]
T = np.arange(0, 36.5e-9, 1 * PS)
CLK = square(T, EDGES, 60 * PS)
DELAY = 37 * PS        # dividers' delay planted in fb


def fb_wave(n, skip_at=None, extra_at=None, start=REL):
    """fb rising DELAY after every n-th clock edge after START; optionally one count of n + 1."""
    after = EDGES[EDGES + 2.5 * PS > start]
    rises, k = [], n - 1
    while k < len(after):
        rises.append(after[k] + DELAY)
        k += n + 1 if (skip_at is not None and abs(after[k] - skip_at) < 2e-9) else n
    if extra_at is not None:
        rises.append(extra_at)
    rises = np.sort(rises)
    return square(T, rises, 0.5 * n * 125 * PS), rises


@pytest.mark.parametrize("n", [12, 14, 16])
def test_right_count_and_delays(n):
    fb, rises = fb_wave(n)
    errors, first, ddiv, duty, phase, _ = check_chain(T, CLK, fb, REL, n, SEGS, 2.5 * PS, 0.5,
                                                      19e-9)
    assert errors.tolist() == [0, 0]
    first_edge = EDGES[EDGES + 2.5 * PS > REL][0] + 2.5 * PS   # clock crosses 0.5 mid-ramp
    assert phase == pytest.approx(first_edge - REL, abs=1 * PS)
    assert ddiv == pytest.approx(DELAY, abs=1 * PS)
    assert first == pytest.approx(first_edge + (n - 1) * 250 * PS + DELAY - REL, abs=1 * PS)
    # fb high for n/2 periods of 125 ps = n/4 of a 4 GHz count cycle (n x 250 ps): 25 %
    assert duty == pytest.approx(0.25, abs=0.01)


def test_miscount_lands_in_its_segment():
    fb, _ = fb_wave(16, skip_at=25e-9)          # one count of 17 in the 8 GHz segment
    errors = check_chain(T, CLK, fb, REL, 16, SEGS, 2.5 * PS, 0.5, 19e-9)[0]
    assert errors[0] == 0 and errors[1] > 0
    fb, _ = fb_wave(16, skip_at=8e-9)           # and one in the 4 GHz segment
    errors = check_chain(T, CLK, fb, REL, 16, SEGS, 2.5 * PS, 0.5, 19e-9)[0]
    assert errors[0] > 0


def test_extra_fb_edge_counts():
    fb, _ = fb_wave(12, extra_at=10.0e-9)
    errors = check_chain(T, CLK, fb, REL, 12, SEGS, 2.5 * PS, 0.5, 19e-9)[0]
    assert errors.sum() > 0


def test_first_edge_one_period_late_fails():
    # every fb rise one 4 GHz period late: a count of N + 1 after the release
    fb, _ = fb_wave(14)
    late = np.interp(T - 250 * PS, T, fb)
    errors = check_chain(T, CLK, late, REL, 14, SEGS, 2.5 * PS, 0.5, 19e-9)[0]
    assert errors[0] > 0


def test_flat_fb_fails():
    with pytest.raises(MeasureError):
        check_chain(T, CLK, np.zeros_like(T), REL, 16, SEGS, 2.5 * PS, 0.5, 19e-9)


# The retimed release: div2's run rises 160 ps after rstb (in the clock's low half, 90 ps
# before the next rising edge), and the count starts from the first rising edge after it.
RUN = REL + 160 * PS


@pytest.mark.parametrize("n", [12, 16])
def test_count_from_the_retimed_release(n):
    fb, _ = fb_wave(n, start=RUN)
    errors, first, ddiv, _, phase, margin = check_chain(T, CLK, fb, REL, n, SEGS, 2.5 * PS, 0.5,
                                                        19e-9, run=RUN)
    assert errors.tolist() == [0, 0]
    first_after_rel = EDGES[EDGES + 2.5 * PS > REL][0] + 2.5 * PS
    first_after_run = EDGES[EDGES + 2.5 * PS > RUN][0] + 2.5 * PS
    assert first_after_run - first_after_rel == pytest.approx(250 * PS, abs=1 * PS)
    assert phase == pytest.approx(first_after_rel - REL, abs=1 * PS)
    assert margin == pytest.approx(first_after_run - RUN, abs=1 * PS)
    assert ddiv == pytest.approx(DELAY, abs=1 * PS)
    assert first == pytest.approx(first_after_run + (n - 1) * 250 * PS + DELAY - REL, abs=1 * PS)


def test_count_from_the_pin_is_a_miscount_after_a_retimed_release():
    # fb one clock edge early for a count that starts at run: the first count is N - 1
    fb, _ = fb_wave(16, start=REL)
    errors = check_chain(T, CLK, fb, REL, 16, SEGS, 2.5 * PS, 0.5, 19e-9, run=RUN)[0]
    assert errors[0] > 0


def test_run_before_the_pin_fails():
    fb, _ = fb_wave(16)
    with pytest.raises(MeasureError):
        check_chain(T, CLK, fb, REL, 16, SEGS, 2.5 * PS, 0.5, 19e-9, run=REL - 10 * PS)


def test_release_sample_times():
    rise = 1e-9 + 250 * PS * np.arange(12)
    fall = rise + 125 * PS
    # rstb 40 ps before a falling edge; run 30 ps after it: 95 ps before the next rise
    rel = fall[4] - 40 * PS
    got = release_sample(rel, fall[4] + 30 * PS, rise, fall)
    assert got == pytest.approx((40 * PS, 30 * PS, 95 * PS))
    # rstb 70 ps after a falling edge (nearest falling edge behind it); run 20 ps after the next
    rel = fall[4] + 70 * PS
    got = release_sample(rel, fall[5] + 20 * PS, rise, fall)
    assert got == pytest.approx((70 * PS, 20 * PS, 105 * PS))
    # run after a rising edge that follows its falling edge: no longer a retimed release
    with pytest.raises(MeasureError):
        release_sample(rel, fall[5] + 130 * PS, rise, fall)
    with pytest.raises(MeasureError):
        release_sample(rel, fall[0] - 5 * PS, rise, fall)
