"""benches/match.py: the static phase offset from two lock runs, with known answers."""
import pytest

from benches.match import offset_zero
from model.measure import MeasureError

PS = 1e-12


def test_offset_of_a_linear_charge():
    # 40 uA pump, balance at +3 ps: Q(t) = 40 uA * (t - 3 ps)
    icp, t0 = 40e-6, 3 * PS
    q = lambda t: icp * (t - t0)
    spo, slope = offset_zero(q(0.0), q(20 * PS), 20 * PS)
    assert spo == pytest.approx(t0) and slope == pytest.approx(icp)
    # the other sign of offset, and a pump twice as strong: same offset
    q2 = lambda t: 2 * icp * (t + t0)
    spo, slope = offset_zero(q2(0.0), q2(20 * PS), 20 * PS)
    assert spo == pytest.approx(-t0) and slope == pytest.approx(2 * icp)


def test_no_slope_fails():
    with pytest.raises(MeasureError):
        offset_zero(1e-15, 1e-15, 20 * PS)


def test_spread_of_known_currents():
    from benches.match import spread_pct
    # nominal 40 uA; seeds at 36, 44.8 and 40 uA: -10 %, +12 %, 0 -> 12 %
    assert spread_pct([36e-6, 44.8e-6, 40e-6], 40e-6) == pytest.approx(12.0)
    assert spread_pct([40e-6], 40e-6) == pytest.approx(0.0)


def test_spread_without_currents_fails():
    from benches.match import spread_pct
    with pytest.raises(MeasureError):
        spread_pct([], 40e-6)
    with pytest.raises(MeasureError):
        spread_pct([40e-6], 0.0)
