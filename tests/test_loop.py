"""model/loop.py against the closed forms of the type-II loop and the plan's worked case."""
import math

import numpy as np
import pytest

from model.loop import LoopError, closed_loop, open_loop, open_loop_phase_deg, response, size

ICP, C1, KVCO, N, FREF = 40e-6, 100e-12, 15e9, 16, 250e6


def second_order(zeta):
    """Loop of the plan's Icp, C1, Kvco and N with R set for ZETA; no C2, regulator or delay."""
    r, _ = size(ICP, C1, KVCO, N, zeta, c2_ratio=0.0)
    return r, closed_loop(ICP, r, C1, 0.0, KVCO, N, None, None)


def test_natural_frequency_by_hand():
    # w_n^2 = Icp Kvco / (N C1) = 40 uA * 15 GHz/V / (16 * 100 pF) = 3.75e14 s^-2.
    _, fig = second_order(1.0)
    assert fig["fn_mhz"] == pytest.approx(math.sqrt(3.75e14) / (2 * math.pi) / 1e6, rel=1e-12)
    assert fig["fn_mhz"] == pytest.approx(3.0820, abs=1e-4)


def test_open_loop_gain_by_hand():
    # |G| = w_n^2 sqrt(1 + (w R C1)^2) / w^2 with C2 = 0; at 1 MHz, R = 1.5 kOhm.
    w = 2 * math.pi * 1e6
    want = 3.75e14 * math.sqrt(1 + (w * 1.5e3 * C1) ** 2) / w ** 2
    got = open_loop(1e6, ICP, 1.5e3, C1, 0.0, KVCO, N)
    assert abs(got) == pytest.approx(want, rel=1e-12)
    # Phase: -180 deg of the two integrators plus the zero's lead.
    assert math.degrees(np.angle(got)) == pytest.approx(-180 + math.degrees(math.atan(w * 1.5e-7)),
                                                        abs=1e-9)


def test_zeta_one_peaks_1p25_db():
    # |H|^2 = (1 + 4 z^2 x^2) / ((1 - x^2)^2 + 4 z^2 x^2) peaks at x^2 = 1/2: 10 log10(4/3).
    r, fig = second_order(1.0)
    assert fig["zeta"] == pytest.approx(1.0, rel=1e-12)
    assert fig["peaking_db"] == pytest.approx(10 * math.log10(4 / 3), abs=2e-4)
    assert fig["peaking_db"] == pytest.approx(1.249, abs=1e-3)


def test_zeta_one_bandwidth_is_2p48_wn():
    # w_3dB = w_n sqrt(2 z^2 + 1 + sqrt((2 z^2 + 1)^2 + 1)) = 2.482 w_n at z = 1.
    _, fig = second_order(1.0)
    assert fig["bw_mhz"] / fig["fn_mhz"] == pytest.approx(math.sqrt(3 + math.sqrt(10)), rel=1e-6)
    assert fig["bw_mhz"] / fig["fn_mhz"] == pytest.approx(2.4824, abs=1e-4)


def test_zeta_one_crossover_and_margin():
    # |G| = 1 at w^2 = w_n^2 (2 z^2 + sqrt(4 z^4 + 1)): 2.058 w_n; PM = atan(2 z w_c / w_n).
    # Hence the -3 dB bandwidth is 2.482 / 2.058 = 1.206 x the crossover, not 1.24 x.
    _, fig = second_order(1.0)
    xc = math.sqrt(2 + math.sqrt(5))
    assert fig["fc_mhz"] / fig["fn_mhz"] == pytest.approx(xc, rel=1e-6)
    assert fig["pm_deg"] == pytest.approx(math.degrees(math.atan(2 * xc)), abs=1e-4)
    assert fig["bw_mhz"] / fig["fc_mhz"] == pytest.approx(1.2061, abs=1e-4)


@pytest.mark.parametrize("zeta", [0.7, 1.5, 2.5])
def test_bandwidth_formula_over_zeta(zeta):
    _, fig = second_order(zeta)
    a = 2 * zeta ** 2 + 1
    assert fig["bw_mhz"] / fig["fn_mhz"] == pytest.approx(math.sqrt(a + math.sqrt(a * a + 1)),
                                                          rel=1e-6)


def test_more_damping_less_peaking():
    assert second_order(0.7)[1]["peaking_db"] > second_order(1.0)[1]["peaking_db"] \
        > second_order(1.5)[1]["peaking_db"] > 0


def test_unity_at_dc():
    assert abs(response(1.0, ICP, 1.5e3, C1, 2.5e-12, KVCO, N, 200e6, FREF)) == \
        pytest.approx(1.0, abs=1e-9)


def test_sampling_delay_lowers_margin_by_fc_tref_half():
    # exp(-s Tref/2) leaves |G| and the crossover alone and takes 360 fc Tref/2 deg.
    r, c2 = 1.5e3, 2.5e-12
    a = closed_loop(ICP, r, C1, c2, KVCO, N, None, None)
    b = closed_loop(ICP, r, C1, c2, KVCO, N, None, FREF)
    assert b["fc_mhz"] == pytest.approx(a["fc_mhz"], rel=1e-9)
    assert a["pm_deg"] - b["pm_deg"] == pytest.approx(180 * a["fc_mhz"] * 1e6 / FREF, rel=1e-6)
    assert b["peaking_db"] > a["peaking_db"]


def test_regulator_pole_lowers_margin():
    r, c2 = 1.5e3, 2.5e-12
    a = closed_loop(ICP, r, C1, c2, KVCO, N, None, None)
    b = closed_loop(ICP, r, C1, c2, KVCO, N, 200e6, None)
    lag = math.degrees(math.atan(b["fc_mhz"] / 200))
    g_no_reg = open_loop(b["fc_mhz"] * 1e6, ICP, r, C1, c2, KVCO, N)
    assert b["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(g_no_reg)) - lag, abs=1e-6)
    assert b["pm_deg"] < a["pm_deg"]


def test_c2_pole_where_expected():
    # Z has its zero at 1/(2 pi R C1) and its pole at 1/(2 pi R C1 C2/(C1 + C2)).
    r, c2 = 1.5e3, 2.5e-12
    fz = 1 / (2 * math.pi * r * C1)
    fp = 1 / (2 * math.pi * r * C1 * c2 / (C1 + c2))
    assert fz / 1e6 == pytest.approx(1.0610, abs=1e-4)
    assert fp / 1e6 == pytest.approx(43.50, abs=1e-2)
    for f in (0.3e6, 3e6, 30e6):
        g = open_loop(f, ICP, r, C1, c2, KVCO, N)
        want = -180 + math.degrees(math.atan(f / fz) - math.atan(f / fp))
        assert math.degrees(np.angle(g)) == pytest.approx(want, abs=1e-9)


def test_worked_case_of_the_plan():
    # Kvco 15 GHz/V, N 16, Icp 42 uA, C1 100 pF, R 1.5 kOhm, C2 2.5 pF. The plan's 10.4 MHz
    # is the second-order figure (no C2, no regulator pole, no delay); C2, a 200 MHz
    # regulator pole and the detector's half-period delay raise the -3 dB point to 15.7 MHz.
    two = closed_loop(42e-6, 1.5e3, C1, 0.0, KVCO, N, None, None)
    assert two["bw_mhz"] == pytest.approx(10.45, abs=0.01)
    assert two["zeta"] == pytest.approx(1.488, abs=1e-3)
    full = closed_loop(42e-6, 1.5e3, C1, 2.5e-12, KVCO, N, 200e6, FREF)
    assert full["fn_mhz"] == pytest.approx(3.119, abs=1e-3)
    assert full["bw_mhz"] == pytest.approx(15.70, abs=0.01)
    assert full["peaking_db"] == pytest.approx(0.863, abs=1e-3)
    assert full["pm_deg"] == pytest.approx(62.48, abs=0.01)
    assert 6.0 <= full["bw_mhz"] <= 18.0 and full["peaking_db"] <= 2.0


def test_size_gives_the_asked_zeta():
    r, c2 = size(ICP, C1, KVCO, N, 1.5)
    assert c2 == pytest.approx(C1 / 40)
    assert closed_loop(ICP, r, C1, c2, KVCO, N, None, None)["zeta"] == pytest.approx(1.5)


def test_phase_is_unwrapped_and_matches_g():
    args = (ICP, 1.5e3, C1, 2.5e-12, KVCO, N, 200e6, FREF)
    f = np.array([0.1e6, 1e6, 9e6, 60e6, 200e6])
    ph = open_loop_phase_deg(f, *args)
    g = open_loop(f, *args)
    np.testing.assert_allclose(np.exp(1j * np.radians(ph)), g / abs(g), atol=1e-9)
    assert ph[-1] < -180 - 90     # past -270 deg at 200 MHz: no wrap to a positive angle


def test_unstable_loop_fails():
    # A delay of 50 ns (fref 10 MHz) takes 160 deg at the 9 MHz crossover.
    with pytest.raises(LoopError, match="unstable"):
        closed_loop(42e-6, 1.5e3, C1, 2.5e-12, KVCO, N, None, 10e6)


def test_bad_values_fail():
    with pytest.raises(LoopError):
        closed_loop(42e-6, -1.5e3, C1, 2.5e-12, KVCO, N, None, None)
    with pytest.raises(LoopError):
        closed_loop(42e-6, 1.5e3, C1, -1e-12, KVCO, N, None, None)
    with pytest.raises(LoopError):
        closed_loop(42e-6, 1.5e3, C1, 2.5e-12, KVCO, N, 0.0, None)
