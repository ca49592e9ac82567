"""The buffer bench's I/Q phase and input-capacitance measures, on signals with known answers."""
import numpy as np
import pytest

from benches import buffer
from model.measure import MeasureError

PS = 1e-12
T = np.arange(0, 6000 * PS, 0.5 * PS)


def square(t, period, delay):
    """0..0.7 V clock of PERIOD, rising at DELAY + k PERIOD, 50 % duty, 12 ps ramps."""
    ph = np.mod(t - delay, period) / period
    ramp = 12 * PS / period
    return 0.7 * np.clip(np.minimum(ph / ramp, (0.5 + ramp - ph) / ramp), 0, 1)


@pytest.mark.parametrize("deg", [90.0, 87.3, 93.1])
def test_quadrature_reads_the_phase_set(deg):
    per = 250 * PS
    i = square(T, per, 7 * PS)
    q = square(T, per, 7 * PS + deg / 360 * per)
    assert buffer.quadrature_deg(T, i, q, 0.35, 1000 * PS) == pytest.approx(deg, abs=0.02)


def test_quadrature_is_not_fooled_by_the_swapped_pair():
    # Q ahead of I by 90 degrees reads 270, not 90
    per = 250 * PS
    i = square(T, per, 100 * PS)
    q = square(T, per, 100 * PS - per / 4)
    assert buffer.quadrature_deg(T, i, q, 0.35, 1000 * PS) == pytest.approx(270.0, abs=0.02)


def test_quadrature_fails_on_a_missing_q_edge():
    per = 250 * PS
    i = square(T, per, 7 * PS)
    q = square(T, per, 7 * PS + per / 4)
    q[(T > 2000 * PS) & (T < 2250 * PS)] = 0.0
    with pytest.raises(MeasureError):
        buffer.quadrature_deg(T, i, q, 0.35, 1000 * PS)


@pytest.mark.parametrize("cap", [0.5e-15, 1.3e-15])
def test_charge_cap_reads_a_capacitor_back(cap):
    # a capacitor driven by a 4 GHz sine 0..0.4 V: i = -C dv/dt through the source
    t = np.arange(0, 3000 * PS, 0.25 * PS)
    v = 0.2 + 0.2 * np.sin(2 * np.pi * buffer.CIN_F * t)
    i = -cap * 0.2 * 2 * np.pi * buffer.CIN_F * np.cos(2 * np.pi * buffer.CIN_F * t)
    assert buffer.charge_cap(t, v, i, 2400 * PS) == pytest.approx(cap, rel=1e-3)
