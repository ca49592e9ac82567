"""Continuous-time arithmetic of the charge-pump loop, used to size the filter.

Type II, third order, with the regulator's pole and the detector's sampling delay:

    G(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / s * 1/N * 1/(1 + s/w_reg) * exp(-s Tref/2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))
    H(s) = N G / (1 + G),   reported as H/N = G/(1 + G), which is 1 at DC

Units: Icp in A, R in ohm, C1 and C2 in F, Kvco in Hz/V, f_reg and fref in Hz.
f_reg = None leaves the regulator pole out, fref = None the sampling delay.

The second-order figures neglect C2's pole, the regulator and the delay:

    w_n  = sqrt(Icp Kvco / (N (C1 + C2)))      (Kvco in Hz/V: the 2 pi of the pump cancels)
    zeta = R C1 w_n / 2

Bandwidth and peaking are those of |H/N| itself (the rows judge the closed loop, not the
crossover); fc is the unity-gain frequency of |G| and pm the phase margin there.
"""
import math

import numpy as np


class LoopError(ValueError):
    """Loop values that give no trustworthy answer (unstable loop, no -3 dB point)."""


def _check(icp, r, c1, c2, kvco, n, f_reg, fref):
    for name, v in (("icp", icp), ("r", r), ("c1", c1), ("kvco", kvco), ("n", n)):
        if not (np.isfinite(v) and v > 0):
            raise LoopError("%s must be positive and finite, not %r" % (name, v))
    if not (np.isfinite(c2) and c2 >= 0):
        raise LoopError("c2 must be zero or positive, not %r" % (c2,))
    for name, v in (("f_reg", f_reg), ("fref", fref)):
        if v is not None and not (np.isfinite(v) and v > 0):
            raise LoopError("%s must be positive or None, not %r" % (name, v))


def filter_impedance(f, r, c1, c2):
    """Z(j 2 pi f) of the series R-C1 with C2 in shunt, in ohm."""
    s = 2j * np.pi * np.asarray(f, float)
    ct = c1 + c2
    return (1 + s * r * c1) / (s * ct * (1 + s * r * c1 * c2 / ct))


def open_loop(f, icp, r, c1, c2, kvco, n, f_reg=None, fref=None):
    """G(j 2 pi f), the loop gain (dimensionless, complex)."""
    _check(icp, r, c1, c2, kvco, n, f_reg, fref)
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    g = icp / (2 * np.pi) * filter_impedance(f, r, c1, c2) * (2 * np.pi * kvco) / s / n
    if f_reg is not None:
        g = g / (1 + s / (2 * np.pi * f_reg))
    if fref is not None:
        g = g * np.exp(-s / (2 * fref))
    return g


def open_loop_phase_deg(f, icp, r, c1, c2, kvco, n, f_reg=None, fref=None):
    """arg G(j 2 pi f) in degrees, unwrapped: the sum of its terms' phases.

    -180 (two integrators) + atan(w R C1) - atan(w R C1 C2/(C1 + C2)) - atan(w/w_reg)
    - w Tref/2 (sampling delay, in radians).
    """
    _check(icp, r, c1, c2, kvco, n, f_reg, fref)
    w = 2 * np.pi * np.asarray(f, float)
    ph = -np.pi + np.arctan(w * r * c1) - np.arctan(w * r * c1 * c2 / (c1 + c2))
    if f_reg is not None:
        ph = ph - np.arctan(w / (2 * np.pi * f_reg))
    if fref is not None:
        ph = ph - w / (2 * fref)
    return np.degrees(ph)


def response(f, icp, r, c1, c2, kvco, n, f_reg=None, fref=None):
    """H/N = G/(1 + G) at F, complex; 1 at DC."""
    g = open_loop(f, icp, r, c1, c2, kvco, n, f_reg, fref)
    return g / (1 + g)


def natural(icp, c1, c2, kvco, n, r=None):
    """(w_n in rad/s, zeta or None) of the second-order approximation."""
    wn = math.sqrt(icp * kvco / (n * (c1 + c2)))
    return wn, (None if r is None else r * c1 * wn / 2)


def size(icp, c1, kvco, n, zeta, c2_ratio=1 / 40):
    """(R, C2) that give ZETA with C1 and Icp, and C2 = C1 * C2_RATIO."""
    c2 = c1 * c2_ratio
    wn, _ = natural(icp, c1, c2, kvco, n)
    return 2 * zeta / (wn * c1), c2


def _bisect(fun, a, b, iters=80):
    """Root of FUN between A and B (FUN(a) and FUN(b) of opposite sign), on a log scale."""
    fa = fun(a)
    for _ in range(iters):
        m = math.sqrt(a * b)
        fm = fun(m)
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return math.sqrt(a * b)


def closed_loop(icp, r, c1, c2, kvco, n, f_reg=None, fref=None):
    """Figures of the closed loop: dict(bw_mhz, peaking_db, zeta, fn_mhz, pm_deg, fc_mhz).

    bw_mhz: first frequency where |H/N| falls below 1/sqrt(2); peaking_db: max |H/N| in dB;
    zeta, fn_mhz: second-order approximation (see module text); fc_mhz, pm_deg: unity gain
    of |G| and 180 deg + arg G there. Raises LoopError for an unstable loop (pm <= 0).
    """
    _check(icp, r, c1, c2, kvco, n, f_reg, fref)
    args = (icp, r, c1, c2, kvco, n, f_reg, fref)
    wn, zeta = natural(icp, c1, c2, kvco, n, r)
    fn = wn / (2 * np.pi)

    # Unity gain: |G| falls monotonically (double integrator, one zero, poles above it).
    def lg(f):
        return math.log(abs(open_loop(f, *args)))
    lo, hi = fn * 1e-4, fn * 1e4
    if lg(lo) < 0 or lg(hi) > 0:
        raise LoopError("no unity-gain crossing between %.3g and %.3g Hz" % (lo, hi))
    fc = _bisect(lg, lo, hi)
    pm = 180.0 + float(open_loop_phase_deg(fc, *args))
    if pm <= 0:
        raise LoopError("unstable loop: phase margin %.1f deg at %.3g Hz" % (pm, fc))

    # |H/N| on a dense log grid; the first fall below -3 dB, refined by bisection.
    f = np.logspace(math.log10(fn * 1e-3), math.log10(fn * 1e3), 24001)
    mag = np.abs(response(f, *args))
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("no -3 dB point of |H/N| in the grid")
    i = below[0]
    bw = _bisect(lambda x: abs(response(x, *args)) - 1 / math.sqrt(2), f[i - 1], f[i])

    # Peak of |H/N| below the -3 dB point, refined by golden section around the grid's best.
    j = int(np.argmax(mag[:i + 1]))
    a, b = f[max(j - 1, 0)], f[min(j + 1, i)]
    gr = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        x1, x2 = b - gr * (b - a), a + gr * (b - a)
        if abs(response(x1, *args)) > abs(response(x2, *args)):
            b = x2
        else:
            a = x1
    peak = max(float(abs(response((a + b) / 2, *args))), float(mag[j]))
    return dict(bw_mhz=bw / 1e6, peaking_db=20 * math.log10(peak), zeta=zeta,
                fn_mhz=fn / 1e6, pm_deg=pm, fc_mhz=fc / 1e6)


if __name__ == "__main__":
    # Worked first cut: Kvco 15 GHz/V, N 16, Icp 42 uA, R 1.5 kOhm, C1 100 pF, C2 2.5 pF,
    # regulator pole 200 MHz, fref 250 MHz.
    fig = closed_loop(42e-6, 1.5e3, 100e-12, 2.5e-12, 15e9, 16, 200e6, 250e6)
    for k, v in fig.items():
        print("%s = %.4g" % (k, v))
