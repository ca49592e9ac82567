"""Measurements on simulated waveforms: edge times, frequency, phase error, band overlap.

Product code: every bench that prints a figure of edges or bands goes through these, and
tests/test_measure.py holds them to signals with known answers. Each function raises
MeasureError where it can't give a trustworthy answer (too few edges, a flat signal), never
returns a default.
"""
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def edges(t, v, level, rising=True):
    """Times where V crosses LEVEL upward (rising) or downward, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    ta, tb = t[idx], t[idx + 1]
    va, vb = v[idx], v[idx + 1]
    return ta + (level - va) * (tb - ta) / (vb - va)


def frequency(t, v, level, t_from=None, t_to=None):
    """Mean frequency (Hz) from rising edges between T_FROM and T_TO: (edges - 1)/span."""
    e = edges(t, v, level, True)
    if t_from is not None:
        e = e[e >= t_from]
    if t_to is not None:
        e = e[e <= t_to]
    if len(e) < 3:
        raise MeasureError("fewer than three rising edges in the window")
    return (len(e) - 1) / (e[-1] - e[0])


def phase_errors(ref_edges, fb_edges):
    """Phase error of each reference edge against its nearest feedback edge, in seconds.

    Positive when fb lags ref (fb edge after the ref edge). Each ref edge is paired with the
    fb edge nearest to it; a ref edge with no fb edge within half the reference period is an
    error (a missing or extra count), not a large phase error, and so is a pairing that skips
    or repeats a fb edge (fb at twice or half the reference rate).
    """
    r = np.asarray(ref_edges, float)
    f = np.asarray(fb_edges, float)
    if len(r) < 2 or len(f) < 1:
        raise MeasureError("need two or more reference edges and a feedback edge")
    period = np.median(np.diff(r))
    out = []
    ks = []
    for tr in r:
        k = np.argmin(np.abs(f - tr))
        d = f[k] - tr
        if abs(d) >= period / 2:
            raise MeasureError("reference edge at %.4g s has no feedback edge within half a period"
                               % tr)
        out.append(d)
        ks.append(k)
    # One feedback edge for each reference edge: a skipped or an extra fb edge between two
    # reference edges is a miscount, even where every pair is closer than half a period.
    step = np.diff(ks)
    if np.any(step != 1):
        i = int(np.nonzero(step != 1)[0][0])
        raise MeasureError("%d feedback edges between reference edges at %.4g s and %.4g s"
                           % (step[i], r[i], r[i + 1]))
    return np.array(out)


def overlap_pct(f_lo, f_hi):
    """Overlaps of adjacent bands, in per cent, in order of rising frequency.

    F_LO[k] and F_HI[k] are band k's frequencies at the bottom and top of the control window,
    in any band order (a bank may run fast-to-slow) and with either of the pair the larger.
    Bands are ordered by their centre frequency; for each adjacent pair (a below b) the overlap
    is (top of a - bottom of b) / bottom of b x 100, negative where a gap is left.
    """
    lo = np.asarray(f_lo, float)
    hi = np.asarray(f_hi, float)
    if lo.shape != hi.shape or lo.ndim != 1 or len(lo) < 2:
        raise MeasureError("need two or more bands with a bottom and a top each")
    if np.any(lo <= 0) or np.any(hi <= 0) or not np.all(np.isfinite(lo + hi)):
        raise MeasureError("band frequencies must be positive and finite")
    bottom = np.minimum(lo, hi)
    top = np.maximum(lo, hi)
    order = np.argsort((bottom + top) / 2)
    bottom, top = bottom[order], top[order]
    return (top[:-1] - bottom[1:]) / bottom[1:] * 100.0


def clock_jitter(edge_times, period, f_lo, f_hi, spur_freqs=None):
    """Jitter of a clock from its edge times: rms in a band, and its largest phase-modulation line.

    EDGE_TIMES: one edge a cycle (rising crossings, in s, rising in time); PERIOD: the nominal
    period (s). The time-interval error x_n = e_n - (a + b n) (least-squares line, so a small
    frequency offset is not counted) is sampled at the clock's rate; its one-sided PSD
    (Hann window, scaled so a line's power is kept) S_x (s^2/Hz) is summed from F_LO to F_HI.
    A line of peak excess time A (s) at offset fm is a phase modulation of index
    beta = 2 pi A / PERIOD, whose sidebands each stand at 20 log10(beta / 2) dBc.

    SPUR_FREQS: offsets (Hz) of expected lines; the worst (highest) of them is reported. Without
    it, the largest line in the band is. A line's power is the sum of its five nearest bins.
    Returns dict(rms_s, spur_dbc, spur_hz, f, s_x, l_dbc) where l_dbc is L(f) = S_phi / 2.
    Raises MeasureError for too few or garbled edges (not finite, not rising, a cycle missed or
    doubled), a band outside what the record resolves, or a bad period.
    """
    e = np.asarray(edge_times, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise MeasureError("edge times must be a 1-D array of finite numbers")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive and finite, not %r" % (period,))
    if len(e) < 64:
        raise MeasureError("%d edges: too few for a spectrum (64 or more)" % len(e))
    d = np.diff(e)
    if np.any(d <= 0):
        raise MeasureError("edge times do not rise")
    if np.any(np.abs(d / period - 1) > 0.5):
        i = int(np.argmax(np.abs(d / period - 1)))
        raise MeasureError("edge interval %.4g s at edge %d is not one period (%.4g s): a cycle "
                           "missed or doubled" % (d[i], i, period))
    n = len(e)
    fs = 1.0 / period
    df = fs / n
    if not (0 < f_lo < f_hi <= fs / 2):
        raise MeasureError("band %.4g..%.4g Hz outside 0..%.4g Hz (half the clock rate)"
                           % (f_lo, f_hi, fs / 2))
    if f_lo < 4 * df:
        raise MeasureError("record of %d cycles resolves %.4g Hz; band starts at %.4g Hz"
                           % (n, df, f_lo))
    k = np.arange(n)
    a = np.vstack([np.ones(n), k]).T
    coef, *_ = np.linalg.lstsq(a, e, rcond=None)
    x = e - a @ coef
    w = np.hanning(n)
    xf = np.fft.rfft(x * w)
    s_x = 2 * np.abs(xf) ** 2 / (fs * np.sum(w ** 2))
    s_x[0] /= 2
    f = np.arange(len(s_x)) * df
    band = (f >= f_lo) & (f <= f_hi)
    rms = float(np.sqrt(np.sum(s_x[band]) * df))

    def line(fm):
        if not (f_lo <= fm <= f_hi):
            raise MeasureError("line at %.4g Hz outside the band" % fm)
        i = int(round(fm / df))
        p = np.sum(s_x[max(i - 2, 0):i + 3]) * df
        amp = math.sqrt(2 * p)
        beta = 2 * math.pi * amp / period
        return 20 * math.log10(max(beta / 2, 1e-30))

    if spur_freqs is None:
        ib = np.nonzero(band)[0]
        if len(ib) == 0:
            raise MeasureError("no bin in the band")
        cands = [f[ib[int(np.argmax(s_x[ib]))]]]
    else:
        cands = [float(v) for v in spur_freqs]
        if not cands:
            raise MeasureError("no spur frequency given")
    levels = [line(fm) for fm in cands]
    j = int(np.argmax(levels))
    l_dbc = 10 * np.log10(np.maximum((2 * np.pi * fs) ** 2 * s_x / 2, 1e-300))
    return dict(rms_s=rms, spur_dbc=levels[j], spur_hz=cands[j], f=f, s_x=s_x, l_dbc=l_dbc)


def lock_level(v, f, target, lo, hi):
    """Control voltage (V) at which a tuning curve f(v) reaches TARGET (the lock level).

    V, F: the curve's samples (any order), f rising with v. Inside the samples the root is that
    of the parabola through the two samples that bracket it and the nearer third (linear where
    only two samples are given or the parabola has no single root between them). Outside the
    samples the root is extrapolated along the slope at the end sample, which must then lie at
    or beyond the window's edge LO or HI (a lock outside the window reads as such, never clamped
    to it); that slope is the parabola's through the three end samples, or the secant of two.
    Raises MeasureError for unequal or short arrays, values not finite, repeated levels, a
    curve that does not rise, or a root outside samples that stop short of the window's edge.
    """
    v = np.asarray(v, float)
    f = np.asarray(f, float)
    if v.shape != f.shape or v.ndim != 1 or len(v) < 2:
        raise MeasureError("need two or more samples, levels and frequencies of equal length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and math.isfinite(target)
            and math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise MeasureError("levels, frequencies, target and window must be finite, lo < hi")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0):
        raise MeasureError("a level is sampled twice")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the curve does not rise with the level: f %s" % np.round(f, 6))
    n = len(v)

    def slope_at(i):
        idx = [0, 1, 2] if i == 0 else [n - 3, n - 2, n - 1]
        if n >= 3:
            p = np.polyder(np.polyfit(v[idx], f[idx], 2))
            s = float(np.polyval(p, v[i]))
        else:
            s = float((f[1] - f[0]) / (v[1] - v[0]))
        if not s > 0:
            raise MeasureError("slope %.4g at the end sample %.4f V is not a rise" % (s, v[i]))
        return s

    if target < f[0]:
        if v[0] > lo:
            raise MeasureError("lock below the lowest sample %.4f V, which is inside the window"
                               % v[0])
        return float(v[0] - (f[0] - target) / slope_at(0))
    if target > f[-1]:
        if v[-1] < hi:
            raise MeasureError("lock above the highest sample %.4f V, which is inside the window"
                               % v[-1])
        return float(v[-1] + (target - f[-1]) / slope_at(n - 1))
    i = int(min(np.searchsorted(f, target, side="left"), n - 1))
    i = max(i, 1)                                   # bracket v[i-1] .. v[i]
    a, b = i - 1, i
    lin = float(v[a] + (target - f[a]) * (v[b] - v[a]) / (f[b] - f[a]))
    if n < 3:
        return lin
    if a == 0:
        k = 2
    elif b == n - 1:
        k = n - 3
    else:
        k = a - 1 if (v[a] - v[a - 1]) < (v[b + 1] - v[b]) else b + 1
    idx = sorted([a, b, k])
    roots = np.roots(np.polyfit(v[idx], f[idx] - target, 2))
    roots = [float(r.real) for r in roots if abs(r.imag) < 1e-12 and v[a] <= r.real <= v[b]]
    return roots[0] if len(roots) == 1 else lin


def window_margin(levels, lo, hi):
    """Least distance of LEVELS (V) to the window's edges LO and HI: (margin, index of the worst).

    A level outside the window gives a negative distance (its overshoot), never zero.
    """
    x = np.asarray(levels, float)
    if x.ndim != 1 or len(x) < 1 or not np.all(np.isfinite(x)):
        raise MeasureError("need one or more finite levels")
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise MeasureError("window %r..%r: need finite lo < hi" % (lo, hi))
    d = np.minimum(x - lo, hi - x)
    i = int(np.argmin(d))
    return float(d[i]), i
