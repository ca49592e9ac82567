"""Jitter and spur extraction from a clock (model/measure.py clock_jitter) and the arithmetic
of the jitter estimate (model/jitter.py), on inputs with known answers."""
import math

import numpy as np
import pytest

from model import jitter, loop as loopm
from model.measure import MeasureError, clock_jitter

T = 250e-12          # 4 GHz clock
N = 1 << 14          # 4.1 us of edges: 244 kHz bins
BAND = (1e6, 100e6)


def clock(tones=(), sigma=0.0, seed=1, n=N, period=T, t0=3e-12):
    """Edge times of a clock with sinusoidal excess time A sin(2 pi fm t + phase) per tone
    (A, fm, phase) and white timing noise SIGMA on each edge."""
    k = np.arange(n)
    t = t0 + k * period
    x = np.zeros(n)
    for a, fm, ph in tones:
        x += a * np.sin(2 * np.pi * fm * t + ph)
    x += np.random.default_rng(seed).normal(0, sigma, n) if sigma else 0
    return t + x


def sideband_dbc(a, period=T):
    """Each sideband of a phase modulation of peak excess time A: 20 log10(beta / 2)."""
    return 20 * math.log10(math.pi * a / period)


# ---- clock_jitter -------------------------------------------------------------------------

def test_planted_tone_rms_and_sideband():
    r = clock_jitter(clock([(1e-12, 10e6, 0.3)]), T, *BAND)
    assert r["rms_s"] == pytest.approx(1e-12 / math.sqrt(2), rel=0.01), r["rms_s"]
    assert r["spur_dbc"] == pytest.approx(sideband_dbc(1e-12), abs=0.1), r["spur_dbc"]
    assert r["spur_hz"] == pytest.approx(10e6, rel=0.03)


def test_tone_off_bin_keeps_its_power():
    # 10.1 MHz falls between bins: the five-bin sum keeps the line's power
    r = clock_jitter(clock([(0.5e-12, 10.1e6, 1.0)]), T, *BAND)
    assert r["rms_s"] == pytest.approx(0.5e-12 / math.sqrt(2), rel=0.02)
    assert r["spur_dbc"] == pytest.approx(sideband_dbc(0.5e-12), abs=0.2)


def test_tone_outside_band_not_counted():
    # 2 ps at 400 MHz (above the band) beside 0.3 ps at 5 MHz (in it)
    r = clock_jitter(clock([(2e-12, 400e6, 0.0), (0.3e-12, 5e6, 0.7)]), T, *BAND)
    assert r["rms_s"] == pytest.approx(0.3e-12 / math.sqrt(2), rel=0.02), r["rms_s"]
    # and below the band
    r = clock_jitter(clock([(2e-12, 0.5e6, 0.0), (0.3e-12, 5e6, 0.7)]), T, *BAND)
    assert r["rms_s"] == pytest.approx(0.3e-12 / math.sqrt(2), rel=0.05), r["rms_s"]
    # alone outside, nothing is left in the band
    r = clock_jitter(clock([(2e-12, 400e6, 0.0)]), T, *BAND)
    assert r["rms_s"] < 0.01 * 2e-12


def test_white_timing_noise():
    # sigma on each edge: S_x = 2 sigma^2 T, so rms = sigma sqrt(2 T (f_hi - f_lo))
    s = 1e-12
    r = clock_jitter(clock(sigma=s, seed=3), T, *BAND)
    want = s * math.sqrt(2 * T * (BAND[1] - BAND[0]))
    assert r["rms_s"] == pytest.approx(want, rel=0.08), (r["rms_s"], want)


def test_frequency_offset_not_counted():
    # the clock runs 100 ppm slow of the nominal period: a ramp of excess time, removed
    r = clock_jitter(clock([(0.4e-12, 20e6, 0.0)], period=T * (1 + 1e-4)), T, *BAND)
    assert r["rms_s"] == pytest.approx(0.4e-12 / math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("big_first", [True, False])
def test_worst_of_unequal_lines_both_orders(big_first):
    a_big, a_small = 0.8e-12, 0.2e-12
    f1, f2 = 5e6, 20e6
    tones = [(a_big, f1, 0.1), (a_small, f2, 0.2)] if big_first else \
            [(a_small, f1, 0.1), (a_big, f2, 0.2)]
    f_big = f1 if big_first else f2
    e = clock(tones)
    for spurs in ([f1, f2], [f2, f1], None):
        r = clock_jitter(e, T, *BAND, spur_freqs=spurs)
        assert r["spur_hz"] == pytest.approx(f_big, rel=0.03), (spurs, r["spur_hz"])
        assert r["spur_dbc"] == pytest.approx(sideband_dbc(a_big), abs=0.15)
    assert r["rms_s"] == pytest.approx(math.hypot(a_big, a_small) / math.sqrt(2), rel=0.02)


def test_garbled_or_short_input_raises():
    e = clock([(1e-12, 10e6, 0.0)])
    bad = e.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        clock_jitter(bad, T, *BAND)
    with pytest.raises(MeasureError):                    # a missing edge
        clock_jitter(np.delete(e, 500), T, *BAND)
    with pytest.raises(MeasureError):                    # times not rising
        clock_jitter(e[::-1], T, *BAND)
    with pytest.raises(MeasureError):                    # too short
        clock_jitter(e[:50], T, *BAND)
    with pytest.raises(MeasureError):                    # band past half the clock rate
        clock_jitter(e, T, 1e6, 3e9)
    with pytest.raises(MeasureError):                    # band below what the record resolves
        clock_jitter(e[:2000], T, 1e5, 1e8)
    with pytest.raises(MeasureError):
        clock_jitter(e, -T, *BAND)
    with pytest.raises(MeasureError):
        clock_jitter(e.reshape(2, -1), T, *BAND)
    with pytest.raises(MeasureError):                    # a line asked for outside the band
        clock_jitter(e, T, *BAND, spur_freqs=[300e6])


# ---- jitter.py arithmetic -----------------------------------------------------------------

def test_rms_of_one_over_f_squared():
    k = 1e-12                                            # S_x = k / f^2 (s^2 Hz)
    f = np.logspace(3, 9, 200)
    got = jitter.rms_jitter(f, k / f ** 2, 1e4, 1e8)
    assert got == pytest.approx(math.sqrt(k * (1e-4 - 1e-8)), rel=0.005)
    # flat: rms = sqrt(S (f_hi - f_lo))
    got = jitter.rms_jitter(f, np.full_like(f, 4e-30), 1e4, 1e8)
    assert got == pytest.approx(math.sqrt(4e-30 * (1e8 - 1e4)), rel=0.005)


def test_rms_refuses_bad_spectra():
    f = np.logspace(4, 8, 50)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(f[5:], np.ones(45), 1e4, 1e8)      # grid short of the band
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(f, -np.ones(50), 1e4, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(f[::-1], np.ones(50), 1e4, 1e8)
    s = np.ones(50)
    s[3] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(f, s, 1e4, 1e8)


def test_dbc():
    # S_x = 1e-30 s^2/Hz at 4 GHz: (2 pi 4e9)^2 1e-30 / 2 = 3.158e-10 -> -95.0 dBc/Hz
    assert float(jitter.dbc(4e9, 1e-30)) == pytest.approx(10 * math.log10(
        (2 * math.pi * 4e9) ** 2 * 1e-30 / 2), abs=1e-9)
    assert float(jitter.dbc(4e9, 1e-30)) == pytest.approx(-95.005, abs=0.01)


def test_ring_sx_white_and_flicker():
    f = np.logspace(4, 8, 5)
    p = 48
    h0, w0, fl0 = 2e3, 1e-23, 3e-22
    # one source, constant ISF: S = h0^2 (W + F) / (2 pi f)^2
    h = np.full((1, p), h0)
    w = np.full((1, p), w0)
    fl = np.full((1, p, len(f)), fl0)
    got = jitter.ring_sx(f, h, w, fl)
    assert np.allclose(got, h0 ** 2 * (w0 + fl0) / (2 * np.pi * f) ** 2, rtol=1e-9)
    # ISF of zero mean: flicker does not come up, white still folds down
    hz = np.where(np.arange(p) < p // 2, h0, -h0)[None]
    got = jitter.ring_sx(f, hz, w, fl)
    assert np.allclose(got, h0 ** 2 * w0 / (2 * np.pi * f) ** 2, rtol=1e-9)
    # ISF h0 on a quarter of the cycle, 0 elsewhere: white h0^2 W / 4, flicker (h0/4)^2 F
    hq = np.where(np.arange(p) < p // 4, h0, 0.0)[None]
    got = jitter.ring_sx(f, hq, w, fl)
    want = (h0 ** 2 * w0 / 4 + (h0 / 4) ** 2 * fl0) / (2 * np.pi * f) ** 2
    assert np.allclose(got, want, rtol=1e-9)
    # two sources add in power
    got2 = jitter.ring_sx(f, np.vstack([hq, hq]), np.vstack([w, w]), np.concatenate([fl, fl]))
    assert np.allclose(got2, 2 * want, rtol=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.ring_sx(f, hq, -w, fl)


LOOP = dict(icp=40e-6, r=2.4e3, c1=125e-12, c2=3.1e-12, kvco=9.5e9, n=16, f_reg=150e6,
            fref=250e6)


def test_shaping_against_the_loop():
    f = np.logspace(4, 8, 41)
    f0 = 4e9
    hn = loopm.response(f, *[LOOP[k] for k in ("icp", "r", "c1", "c2", "kvco", "n", "f_reg",
                                                "fref")])
    out = jitter.shaped(f, LOOP, f0, 125.0, s_ring=np.ones_like(f), s_vreg=np.ones_like(f),
                        s_pump=np.ones_like(f), sigma_div=1e-13)
    assert np.allclose(out["ring"], np.abs(1 - hn) ** 2)
    assert np.allclose(out["pump"], (16 / (40e-6 * f0)) ** 2 * np.abs(hn) ** 2)
    assert np.allclose(out["div_pfd"], 2e-26 / 250e6 * np.abs(hn) ** 2)
    assert np.allclose(out["reg"], (9.5e9 / f0) ** 2 / (2 * np.pi * f) ** 2 * np.abs(1 - hn) ** 2)
    # the pump in band: its noise referred to the detector, Tref i / Icp, reaches the output
    assert out["pump"][0] == pytest.approx((4e-9 / 40e-6) ** 2, rel=0.01)


def test_resistor_noise_by_direct_solution():
    # solve the loop's node equations for the R's noise voltage (no sampling delay):
    # i_p = -Icp f0 x / N; vctrl = i_p Z + v_R Zc2 / (R + Zc1 + Zc2); x = Kvco P vctrl / (s f0)
    lp = dict(LOOP, fref=None)
    f0, temp = 4e9, 125.0
    f = np.array([1e5, 1e6, 1e7, 5e7])
    s = 2j * np.pi * f
    z = loopm.filter_impedance(f, lp["r"], lp["c1"], lp["c2"])
    zc1, zc2 = 1 / (s * lp["c1"]), 1 / (s * lp["c2"])
    t_r = zc2 / (lp["r"] + zc1 + zc2)
    p = 1 / (1 + s / (2 * np.pi * lp["f_reg"]))
    a = lp["kvco"] * p / (s * f0)
    x_per_v = a * t_r / (1 + a * lp["icp"] * f0 * z / lp["n"])
    want = np.abs(x_per_v) ** 2 * 4 * jitter.K_BOLTZ * (temp + 273.15) * lp["r"]
    got = jitter.shaped(f, lp, f0, temp)["r"]
    assert np.allclose(got, want, rtol=1e-9)


def test_loop_transfer_from_the_caller():
    f = np.logspace(4, 8, 11)
    own = dict(LOOP, response=lambda x: np.full(len(x), 0.5 + 0j))
    out = jitter.shaped(f, own, 4e9, 125.0, s_ring=np.ones_like(f))
    assert np.allclose(out["ring"], 0.25)


def test_fit_steps_recovers_kicks():
    per = 250e-12
    n = 200
    kicks = [(20.3 * per, 3e-13), (40.7 * per, -1.2e-13), (60.1 * per, 5e-14)]
    series = []
    k = np.arange(n)
    for off in (0.0, 0.37 * per, 0.81 * per):
        t = 1e-9 + off + k * per + 2e-18 * k ** 2      # a slow drift of the period
        for tk, dx in kicks:
            t = t + np.where(t > tk, dx, 0.0)
        series.append(t)
    slots = [(tk, (kicks[i + 1][0] if i + 1 < len(kicks) else 1e-9 + n * per))
             for i, (tk, _) in enumerate(kicks)]
    d, p, resid, _ = jitter.fit_steps(series, slots, 1.2 * per, 1e-9 + n * per)
    assert p == pytest.approx(per + 2e-18, rel=1e-7)
    assert np.allclose(np.diff(np.concatenate([[0], d])), [x[1] for x in kicks], atol=1e-18)
    assert resid < 1e-18


def test_split_noise_white_and_flicker():
    freqs = np.logspace(3, 10, 15)
    w0, k = 2e-24, 2e-17                   # white, and flicker K / f (corner 10 MHz)
    s = w0 + k / freqs
    white, fl = jitter.split_noise(freqs, s[None])
    assert white[0] == pytest.approx(w0, rel=0.01)
    i = np.argmin(abs(jitter.F_GRID - 1e6))
    assert fl[0, i] == pytest.approx(k / 1e6, rel=0.03)


def test_fit_steps_short_windows_with_drift():
    # as the kicked run reads them: 16 edge kinds, a kick every 4 cycles at spread phases,
    # edges read from 1.2 cycles after each kick, the period drifting slowly meanwhile
    per, n, t0 = 250e-12, 200, 6e-9
    rng = np.random.default_rng(5)
    kick_t = [t0 + (4 + 4 * i + (i % 7 + 0.5) / 7) * per for i in range(45)]
    steps = rng.normal(0, 3e-13, len(kick_t))
    k = np.arange(n)
    series = []
    for s in range(16):
        t = t0 + s / 16 * per + k * per + 3e-18 * k ** 2 - 1e-21 * k ** 3
        for tk, dx in zip(kick_t, steps):
            t = t + np.where(t > tk, dx, 0.0)
        series.append(t)
    slots = [(tk, kick_t[i + 1] if i + 1 < len(kick_t) else t0 + n * per)
             for i, tk in enumerate(kick_t)]
    d, _, resid, _ = jitter.fit_steps(series, slots, 1.2 * per, t0 + (n - 1) * per)
    assert np.allclose(np.diff(np.concatenate([[0], d])), steps, atol=1e-17)
