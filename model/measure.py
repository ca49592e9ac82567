"""Measurements on simulated waveforms: edge times, frequency, phase error, band overlap.

Product code: every bench that prints a figure of edges or bands goes through these, and
tests/test_measure.py holds them to signals with known answers. Each function raises
MeasureError where it can't give a trustworthy answer (too few edges, a flat signal), never
returns a default.
"""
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
