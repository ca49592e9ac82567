"""benches/reg.py measurement helpers on signals with known answers: tone DFT, bandwidth and
phase margin of a unity-gain follower, edge and settling times."""
import math

import numpy as np
import pytest

from benches.reg import (BenchError, TONES_MHZ, crossing, dft, loop_figures, rising_edge,
                         settle_time)

STEP = 5e-12
T = np.arange(0, 50e-9, STEP)               # the bench's window: 50 ns on a 5 ps grid


def test_dft_amplitude_and_phase_of_each_tone():
    # 1.3 mV at 200 MHz, phase +0.7 rad, beside 2 mV at 40 MHz and a 0.4 V offset.
    x = 0.4 + 1.3e-3 * np.cos(2 * math.pi * 200e6 * T + 0.7) + 2e-3 * np.sin(2 * math.pi * 40e6 * T)
    a = dft(T, x, 200e6)
    assert abs(a) == pytest.approx(1.3e-3, rel=1e-6)
    assert np.angle(a) == pytest.approx(0.7, abs=1e-6)
    b = dft(T, x, 40e6)
    assert abs(b) == pytest.approx(2e-3, rel=1e-6)
    assert np.angle(b) == pytest.approx(-math.pi / 2, abs=1e-6)     # sin lags cos by 90 deg
    assert abs(dft(T, x, 100e6)) < 1e-9                              # no leakage between bins


def follower(f, t0, p1, p2):
    """H = T/(1+T) of a loop gain T0 / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    s = 1j * np.asarray(f, float)
    t = t0 / ((1 + s / p1) * (1 + s / p2))
    return t / (1 + t)


def exact_figures(t0, p1, p2):
    """Bandwidth and margin of the same loop on a dense grid (independent of the tone grid)."""
    f = np.logspace(6, 11, 200001)
    h = np.abs(follower(f, t0, p1, p2))
    bw = f[np.argmax(h < h[0] / math.sqrt(2))]
    tm = np.abs(t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)))
    fu = f[np.argmax(tm < 1)]
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    return bw, pm


@pytest.mark.parametrize("t0,p1,p2", [(100, 3e6, 900e6),     # ~76 deg, ~0.3 GHz
                                      (100, 5e6, 350e6),     # ~53 deg, peaking
                                      (60, 4e6, 1.6e9)])     # ~82 deg
def test_follower_bandwidth_and_margin_on_the_tone_grid(t0, p1, p2):
    f = np.array(TONES_MHZ) * 1e6
    bw, pm, fx = loop_figures(f, follower(f, t0, p1, p2))
    bw_x, pm_x = exact_figures(t0, p1, p2)
    assert bw == pytest.approx(bw_x, rel=0.05)
    assert pm == pytest.approx(pm_x, abs=3.0)
    assert 40 < pm < 90


def test_margin_falls_when_the_second_pole_comes_in():
    # Both orders: the lower second pole must give the lower margin.
    f = np.array(TONES_MHZ) * 1e6
    _, pm_hi, _ = loop_figures(f, follower(f, 100, 3e6, 1.2e9))
    _, pm_lo, _ = loop_figures(f, follower(f, 100, 3e6, 400e6))
    assert pm_lo < pm_hi - 10


def test_conjugated_response_is_not_a_margin():
    # A swapped sign of phase (H conjugated) puts T's phase above 0: read as beyond -180 deg,
    # a negative margin, never a good one.
    f = np.array(TONES_MHZ) * 1e6
    _, pm, _ = loop_figures(f, np.conj(follower(f, 100, 3e6, 900e6)))
    assert pm < 0


def test_unstable_loop_reads_a_negative_margin():
    # Three poles, crossover beyond -180 deg: the margin must come out negative, not wrapped.
    f = np.array(TONES_MHZ) * 1e6
    s = 1j * f
    t = 300 / ((1 + s / 3e6) * (1 + s / 150e6) * (1 + s / 200e6))
    _, pm, _ = loop_figures(f, t / (1 + t))
    fd = np.logspace(6, 10, 400001)
    td = 300 / ((1 + 1j * fd / 3e6) * (1 + 1j * fd / 150e6) * (1 + 1j * fd / 200e6))
    k = np.argmax(np.abs(td) < 1)
    want = 180 + math.degrees(np.unwrap(np.angle(td))[k])
    assert want < 0
    assert pm == pytest.approx(want, abs=3.0)


def test_no_rolloff_or_no_crossover_fails():
    f = np.array(TONES_MHZ) * 1e6
    with pytest.raises(BenchError):
        loop_figures(f, np.full(len(f), 0.999 + 0j))            # flat: no -3 dB point
    with pytest.raises(BenchError):
        loop_figures(f, follower(f, 0.5, 3e6, 900e6))           # loop gain < 1: not a follower


def test_crossing_interpolates_in_log_f_and_reports_none():
    f = np.array([1e6, 1e7, 1e8])
    y = np.array([1.0, 0.5, 0.25])                               # falls 2x per decade
    assert crossing(f, y, 1 / math.sqrt(2)) == pytest.approx(10 ** 6.5, rel=1e-9)
    assert crossing(f, y, 0.1) is None


def test_rising_edge_needs_exactly_one():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.interp(t, [0, 2e-9, 2.1e-9, 10e-9], [0, 0, 0.7, 0.7])
    assert rising_edge(t, v, 0.35) == pytest.approx(2.05e-9, abs=1e-15)
    with pytest.raises(BenchError):
        rising_edge(t, 0.7 - v, 0.35)                            # falling only
    v2 = np.interp(t, [0, 2e-9, 2.1e-9, 5e-9, 5.1e-9, 6e-9, 6.1e-9, 10e-9],
                   [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7])
    with pytest.raises(BenchError):
        rising_edge(t, v2, 0.35)                                 # two edges


def test_settle_time_of_an_exponential_and_of_an_overshoot():
    t = np.arange(0, 2e-6, 0.1e-9)
    tau, t0 = 100e-9, 50e-9
    err = np.where(t < t0, -0.4, -0.4 * np.exp(-(t - t0) / tau))
    assert settle_time(t, err, 1e-3, t0, 2e-6) == pytest.approx(tau * math.log(400), abs=0.2e-9)
    # a ringing approach settles later than its envelope's first entry into the band
    ring = -0.4 * np.exp(-(t - t0) / tau) * np.cos(2 * math.pi * (t - t0) / 80e-9)
    ring = np.where(t < t0, -0.4, ring)
    st = settle_time(t, ring, 1e-3, t0, 2e-6)
    assert tau * math.log(400) - 40e-9 < st < tau * math.log(400) + 1e-9


def test_settle_time_fails_when_not_settled():
    t = np.arange(0, 1e-6, 1e-9)
    err = -0.4 * np.exp(-t / 300e-9)                             # 14 mV left at 1 us
    with pytest.raises(BenchError):
        settle_time(t, err, 1e-3, 0.0, 1e-6)


def write_ring_dat(path, t, v_ring, v_ctrl, i_ring):
    """A ring run's wrdata file (time and value pairs: en, vring, vctrl, i(vam))."""
    cols = [t, np.ones_like(t), t, v_ring, t, v_ctrl, t, i_ring]
    np.savetxt(path, np.column_stack(cols), fmt="%.10e")


def follower_record(run):
    """vctrl = 0.3 V + the tones; vring = vctrl through a one-pole follower at 300 MHz (each
    tone's amplitude and phase), over the run's times on its grid, the grid's times written
    to 11 digits as ngspice writes them."""
    from benches import reg
    tm = reg.run_timing(run)
    t = np.arange(0, tm["T_W1"] + tm["STEP"] / 2, tm["STEP"])
    vc = np.full_like(t, 0.3)
    vr = np.full_like(t, 0.3)
    for f in np.array(TONES_MHZ) * 1e6:
        h = 1 / (1 + 1j * f / 300e6)
        vc += 1e-3 * np.cos(2 * math.pi * f * t)
        vr += 1e-3 * abs(h) * np.cos(2 * math.pi * f * t + np.angle(h))
    return t, vr, vc, 1e-3 * (vr - 0.2)


def test_bench_run_and_default_run_read_the_same_figures(tmp_path):
    # the bench's own ring run (BENCH_RUN) and the default one (the other benches' runs)
    # read the same figures from the same record, each in its own window
    from benches import reg
    for run in (None, reg.BENCH_RUN):
        t, vr, vc, ir = follower_record(run)
        write_ring_dat(tmp_path / "ring.dat", t, vr, vc, ir)
        r = reg.ring_figures(tmp_path / "ring.dat", "x", 0.3, 0, run=run)
        assert r["bw"] == pytest.approx(300e6, rel=0.03)
        assert abs(r["track"]) < 1e-6


def test_run_timing_follows_the_module_at_the_call_and_refuses_unknown_keys(monkeypatch):
    from benches import reg
    monkeypatch.setattr(reg, "T_W0", 15e-9)                      # as the model bench's REG_SHORT
    monkeypatch.setattr(reg, "T_W1", 27.5e-9)
    tm = reg.run_timing()
    assert (tm["T_W0"], tm["T_W1"], tm["STEP"], tm["en_at_op"]) == (15e-9, 27.5e-9, 5e-12, False)
    assert reg.run_timing(reg.BENCH_RUN)["T_W1"] == reg.BENCH_RUN["T_W1"]
    with pytest.raises(BenchError):
        reg.run_timing({"T_W2": 1e-9})


def test_window_is_whole_periods_on_the_grid():
    # every run's window is whole periods of every tone and a whole number of steps
    from benches import reg
    for run in (None, reg.BENCH_RUN):
        tm = reg.run_timing(run)
        span = tm["T_W1"] - tm["T_W0"]
        n = span / tm["STEP"]
        assert abs(n - round(n)) < 1e-6
        for f in np.array(TONES_MHZ) * 1e6:
            assert abs(span * f - round(span * f)) < 1e-6
        # the window opens after the last tone has started, and inside the run
        assert tm["T_W0"] > tm["T_TONE"] + reg.T_STAGGER


def test_default_ring_deck_is_unchanged_by_the_bench_run():
    # the other benches' deck: en rising at T_EN, no operating-point start
    from benches import reg
    c = {"corner": "tt", "header": "h.spice", "netlist": "n.spice"}
    d = reg.ring_deck(c, 0.3, 0)
    b = reg.ring_deck(c, 0.3, 0, run=reg.BENCH_RUN)
    assert "Ven_src en_src 0 PWL(" in d and "Ven_src en_src 0 {1*vdd}" in b
    assert "tran %g %g 0 %g" % (reg.STEP, reg.T_W1, reg.STEP) in d
