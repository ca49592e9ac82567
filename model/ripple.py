"""Supply ripple: frequency modulation from a clock's period sequence, and its jitter in the loop.

Conventions (every phasor P stands for the real signal Re(P exp(j 2 pi fm t)), t in s):

  ripple on vdd    A sin(2 pi fm (t - t0))          phasor  -j A exp(-j 2 pi fm t0)
  frequency        f(t) = f0 + Re(F exp(j w t))      F in Hz, w = 2 pi fm
  time error       x(t) = Re(X exp(j w t))           edge lateness in s, positive late:
                   x = -(1/f0) integral(f - f0) dt,  so X = -F / (j w f0)

The period sequence p_k = e_{k+1} - e_k of a clock's rising edges gives the instantaneous
frequency 1/p_k at the mid-time of its period. A sine at fm is fitted to it by least squares
together with a quadratic in time (the ring's own slow drift after its start), so a drift is
not read as modulation. Over a period p the period-average of a sine of amplitude F is
F sinc(fm p) (sin(pi fm p) / (pi fm p)), with its phase at the period's middle: the fitted
amplitude is divided by that factor (0.6 % at 250 MHz at 4 GHz).

In the closed loop (continuous-time, H = H/N of model/loop.py, 1 at DC), with X_div the time
error of the divider's clock (the ring through the divider's buffer) and X_out that of the
output (the ring through the output buffer), both measured in the same open-loop run:

  the loop moves the ring by H (0 - X_div): the ring's error seen at fb is removed in band,
  so the output's error is  Y = X_out - H X_div = (1 - H) X_div + (X_out - X_div)

and the peak-to-peak time interval error of the output is 2 |Y|.
"""
import math

import numpy as np


class RippleError(ValueError):
    """A record that can't give a trustworthy modulation figure."""


def sinc(x):
    """sin(pi x) / (pi x), 1 at 0."""
    return float(np.sinc(x))


def ripple_phasor(amp, fm, t0):
    """Phasor of A sin(2 pi fm (t - t0)): -j A exp(-j 2 pi fm t0)."""
    return -1j * amp * np.exp(-2j * math.pi * fm * t0)


def fm_from_periods(edges, fm, t_from, t_to, min_periods=1.0, others=()):
    """(f0, F) from rising EDGES (s): mean frequency and the phasor F (Hz) of its modulation at
    FM over the periods whose both edges lie in [T_FROM, T_TO], a window of whole ripple
    periods that the edges must cover (within two and a half clock periods).

    Least squares of 1/p_k at the mid-times on 1, t, t^2, cos(w t), sin(w t); F = (a - j b) /
    sinc(fm p0). OTHERS: the frequencies of further tones in the same record (a sum of tones on
    one supply), fitted together with FM by a cosine and a sine each, so that none is read as
    another's. Raises RippleError for fewer than MIN_PERIODS ripple periods in the window, fewer
    than 16 clock periods, or edges that don't rise.
    """
    e = np.asarray(edges, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise RippleError("edge times must be a 1-D array of finite numbers")
    if not (np.isfinite(fm) and fm > 0):
        raise RippleError("ripple frequency must be positive, not %r" % (fm,))
    e = e[(e >= t_from) & (e <= t_to)]
    if len(e) < 17:
        raise RippleError("%d edges in the window: too few (17 or more)" % len(e))
    p = np.diff(e)
    if np.any(p <= 0):
        raise RippleError("edge times do not rise")
    span = e[-1] - e[0]
    if (t_to - t_from) * fm < min_periods * (1 - 1e-9):
        raise RippleError("window of %.4g s holds %.3g ripple periods, fewer than %g"
                          % (t_to - t_from, (t_to - t_from) * fm, min_periods))
    p0 = float(np.median(p))
    if span < (t_to - t_from) - 2.5 * p0:
        raise RippleError("edges cover %.4g s of the %.4g s window" % (span, t_to - t_from))
    if np.any(np.abs(p / p0 - 1) > 0.5):
        raise RippleError("a period differs from the median by over half: a cycle missed or doubled")
    tm = 0.5 * (e[1:] + e[:-1])
    fi = 1.0 / p
    w = 2 * math.pi * fm
    u = (tm - tm.mean()) / span                 # scaled time for the drift terms
    cols = [np.ones_like(u), u, u * u, np.cos(w * tm), np.sin(w * tm)]
    for fo in others:
        if not (np.isfinite(fo) and fo > 0 and abs(fo - fm) > 1e-9 * fm):
            raise RippleError("another tone must be positive and differ from fm, not %r" % (fo,))
        wo = 2 * math.pi * fo
        cols += [np.cos(wo * tm), np.sin(wo * tm)]
    a = np.vstack(cols).T
    coef, *_ = np.linalg.lstsq(a, fi, rcond=None)
    f0 = float(np.mean(fi))
    big_f = (coef[3] - 1j * coef[4]) / sinc(fm * p0)
    return f0, complex(big_f)


def tie_from_fm(big_f, fm, f0):
    """Time error phasor X (s, lateness) of a frequency modulation F (Hz) at FM on a clock at F0."""
    if not (fm > 0 and f0 > 0):
        raise RippleError("fm and f0 must be positive")
    return complex(-big_f / (1j * 2 * math.pi * fm * f0))


def closed_loop_tie(x_div, x_out, h):
    """Output time error phasor Y = X_out - H X_div in the closed loop (module text)."""
    return complex(x_out - h * x_div)


def tie_pp(phasor):
    """Peak-to-peak of the sinusoid of PHASOR: 2 |P|."""
    return 2.0 * abs(phasor)


def dft(t, x, f):
    """Phasor P of X's component at F (X ~ Re(P exp(j 2 pi f t))) over the samples T, by the
    trapezoid rule, X's mean taken out first: exact for a window of whole periods of F."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1 or len(t) < 3 or not t[-1] > t[0]:
        raise RippleError("time and value must be equal 1-D arrays over a rising window")
    span = t[-1] - t[0]
    x = x - np.trapezoid(x, t) / span
    return complex(2 * np.trapezoid(x * np.exp(-2j * math.pi * f * t), t) / span)


def alias(fm, fref):
    """The frequency at which a tone at FM lands when sampled once a period of FREF:
    |fm - k fref| for the nearest k, between 0 and fref / 2."""
    if not (fm >= 0 and fref > 0):
        raise RippleError("fm must be zero or positive and fref positive")
    r = math.fmod(fm, fref)
    return min(r, fref - r)


def worst(values):
    """(index, value) of the largest of VALUES; RippleError for an empty or non-finite list."""
    v = np.asarray(values, float)
    if v.ndim != 1 or len(v) == 0 or not np.all(np.isfinite(v)):
        raise RippleError("no finite values to take the worst of")
    i = int(np.argmax(v))
    return i, float(v[i])
