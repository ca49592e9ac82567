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
