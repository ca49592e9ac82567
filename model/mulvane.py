"""Mulvane, edge by edge: the loop as the logic sees it, one reference period at a time.

State between edges: the filter's two capacitor voltages (v_ctrl on C2, v_c1 on C1 behind R),
the regulator's output v_ring, the ring's phase phi (in ring cycles, a rising edge at every
whole number), the divider's count, the detector's up/dn and its two late flags.

Filter (R in series with C1, C2 across), a constant current I over an interval dt
(Q = C1 v_c1 + C2 v_ctrl, d = v_ctrl - v_c1, Ct = C1 + C2, tau = R C1 C2 / Ct):

    Q(dt) = Q + I dt
    d(dt) = d_inf + (d - d_inf) exp(-dt/tau),      d_inf = I R C1 / Ct
    v_ctrl = (Q + C1 d) / Ct,   v_c1 = (Q - C2 d) / Ct

Preset (R bypassed, v_c1 = v_ctrl): C1 + C2 charge from vmid through r_preset,

    v_ctrl(dt) = V_inf + (v_ctrl - V_inf) exp(-dt/(r_preset Ct)),   V_inf = vmid + I r_preset

Either way v_ctrl(t) = a0 + a1 t + a2 exp(-t/tau_v) over the interval. The regulator is one
pole: v_ring' = (v_ctrl + offset - v_ring)/tau_r (tau_r = 1/(2 pi f_reg); for reg_wake_s after
reg_en rises, the measured wake sets a slower tau); with reg_en = 0 v_ring decays to 0. So

    v_ring(t) = b0 + b1 t + b2 exp(-t/tau_v) + b3 exp(-t/tau_r)

The ring's frequency is f(v_ring, band) from the corner's ring table (monotone cubic through
the measured points), linearised at the start of each sub-step of at most H_STEP:

    phi(t) = phi + f0 t + K (integral of v_ring - v_ring(0))        (closed form)

Ring edges (phi crossing a whole number: dclk's rising edges) clock the divider, which counts
them from its release (div_run: asynchronous reset, release retimed on dclk's falling edge, so a
release in dclk's low half counts from one edge later) and raises fb on every N-th one,
div_delay later. The detector:
a ref (fb) edge raises up (dn) t_pfd later; with both high, both fall t_rst later (the reset
delay); pfd_rstb = 0 holds both low. The pump moves Icp_up(v_ctrl) up and Icp_dn(v_ctrl) down
while cp_en (and reg_en, the bias enable) are high, else the standby leakage i_leak out of
v_ctrl. The late flags: lup takes up at ref + tau_w, ldn takes dn at fb + tau_w.

Controls change t_cq after ref edge k (the logic's flip-flops). The ring starts when ring_en
rises, its first edge ring_start_s after the pin (a fixed phase at a fixed v_ring: a woken
ring's phase at edge k is set by the held v_ctrl); the divider ignores ring edges before the
buffers recover (buf_recover_s after buf_en).

Everything the Plant needs is one flat JSON-able dict (check_params lists the keys); the model
bench (benches/model.py) fits it from block runs at its corner. Units: s, V, A, Hz, ohm, F.
"""
import bisect
import json
import math
from pathlib import Path

FREF = 250e6
TREF = 1.0 / FREF
NSEL_N = (12, 14, 16)
H_STEP = 0.5e-9          # largest sub-step of the ring's linearised phase (8 a reference period)
W_SEARCH = 64            # search window, reference cycles
INF = float("inf")

CTL_KEYS = ("band", "nsel", "reg_en", "ring_en", "buf_en", "cp_en", "preset", "div_run",
            "pfd_rstb")

# scalar parameters: name -> (low, high) of a value that makes physical sense
SCALARS = {
    "tref_s": (1e-9, 1e-7),
    "vdd_v": (0.3, 1.2),
    "r_ohm": (10.0, 1e6),
    "c1_f": (1e-13, 1e-8),
    "c2_f": (0.0, 1e-9),
    "vmid_v": (0.1, 1.0),
    "r_preset_ohm": (1.0, 1e6),
    "i_leak_a": (-1e-6, 1e-6),
    "t_pfd_s": (0.0, 1e-9),
    "t_rst_s": (1e-13, 1e-9),
    "tau_w_s": (1e-12, 2e-9),
    "f_reg_hz": (1e6, 1e11),
    "reg_offset_v": (-0.2, 0.2),
    "reg_wake_s": (0.0, 1e-6),
    "vring_off_tau_s": (1e-10, 1e-3),
    "ring_vstop_v": (0.0, 1.0),
    "ring_start_s": (-1e-9, 10e-9),
    "buf_recover_s": (0.0, 20e-9),
    "div_delay_s": (0.0, 1e-9),
    "t_cq_s": (0.0, 1e-9),
}
OPTIONAL = {"reg_offset_extra_v": (-0.2, 0.2), "ring_start_spread_s": (0.0, 1e-9),
            "init_vctrl_v": (0.0, 1.2)}


class ModelError(ValueError):
    """A parameter set or a request the model can't honour (never a silent default)."""


def _num(name, v, lo, hi):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ModelError("parameter %s: not a finite number (%r)" % (name, v))
    if not lo <= v <= hi:
        raise ModelError("parameter %s = %g outside %g..%g" % (name, v, lo, hi))
    return float(v)


def _increasing(name, xs, min_len=2):
    if not isinstance(xs, list) or len(xs) < min_len:
        raise ModelError("parameter %s: a list of %d or more numbers" % (name, min_len))
    xs = [_num(name, x, -1e12, 1e12) for x in xs]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ModelError("parameter %s: not strictly increasing" % name)
    return xs


def check_params(p):
    """A checked copy of the parameter set P (dict, or a path to its JSON file).

    Required: every key of SCALARS; icp_v (increasing vctrl points) with icp_up_a and icp_dn_a
    (positive currents there); ring_curves: {"band": {"vring": [...], "f": [...]}} for one or
    more bands 0..7 (vring increasing, f positive and increasing with vring). A missing,
    misspelt or out-of-range value raises ModelError.
    """
    if isinstance(p, (str, Path)):
        try:
            p = json.loads(Path(p).read_text())
        except (OSError, ValueError) as e:
            raise ModelError("parameter file %s: %s" % (p, e))
    if not isinstance(p, dict):
        raise ModelError("parameters must be a dict")
    out = dict(p)
    for k, (lo, hi) in SCALARS.items():
        if k not in p:
            raise ModelError("parameter %s missing" % k)
        out[k] = _num(k, p[k], lo, hi)
    for k, (lo, hi) in OPTIONAL.items():
        if k in p:
            out[k] = _num(k, p[k], lo, hi)
    out["icp_v"] = _increasing("icp_v", p.get("icp_v"))
    for k in ("icp_up_a", "icp_dn_a"):
        xs = p.get(k)
        if not isinstance(xs, list) or len(xs) != len(out["icp_v"]):
            raise ModelError("parameter %s: one current for each icp_v point" % k)
        out[k] = [_num(k, x, 1e-9, 1e-2) for x in xs]
    if "icp_code_gain" in p:
        g = p["icp_code_gain"]
        if not isinstance(g, list) or len(g) != 8:
            raise ModelError("parameter icp_code_gain: eight factors, one a pump code")
        out["icp_code_gain"] = [_num("icp_code_gain", x, 0.05, 20.0) for x in g]
    rc = p.get("ring_curves")
    if not isinstance(rc, dict) or not rc:
        raise ModelError("parameter ring_curves missing or empty")
    curves = {}
    for b, cv in rc.items():
        try:
            band = int(b)
        except (TypeError, ValueError):
            raise ModelError("ring_curves: band %r is not a number" % (b,))
        if not 0 <= band <= 7 or not isinstance(cv, dict):
            raise ModelError("ring_curves: band %r outside 0..7 or not a curve" % (b,))
        vr = cv.get("vring")
        f = cv.get("f")
        if not isinstance(vr, list) or not isinstance(f, list) or len(vr) != len(f) or not vr:
            raise ModelError("ring_curves[%s]: vring and f lists of equal length" % b)
        vr = _increasing("ring_curves[%s].vring" % b, vr, 1)
        f = [_num("ring_curves[%s].f" % b, x, 1e6, 1e11) for x in f]
        if any(y <= x for x, y in zip(f, f[1:])):
            raise ModelError("ring_curves[%s]: f does not rise with vring" % b)
        curves[band] = {"vring": vr, "f": f}
    out["ring_curves"] = curves
    if out["vmid_v"] >= out["vdd_v"]:
        raise ModelError("vmid_v at or above vdd_v")
    return out


def load_params(path):
    """The checked parameter set of a JSON file."""
    return check_params(path)


class Curve:
    """f(v): monotone cubic (Fritsch-Carlson) through points; straight lines beyond the ends.

    value_slope(v) returns (f, df/dv). One point: a straight line of slope SLOPE.
    """

    def __init__(self, xs, ys, slope=None):
        self.x = list(xs)
        self.y = list(ys)
        n = len(xs)
        if n == 1:
            if slope is None:
                raise ModelError("a one-point curve needs a slope")
            self.m = [slope]
            return
        d = [(ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]) for i in range(n - 1)]
        if n == 2:
            self.m = [d[0], d[0]]
            return
        m = [0.0] * n
        m[0], m[-1] = d[0], d[-1]
        for i in range(1, n - 1):
            if d[i - 1] * d[i] <= 0:
                m[i] = 0.0
            else:
                h0, h1 = xs[i] - xs[i - 1], xs[i + 1] - xs[i]
                w1, w2 = 2 * h1 + h0, h1 + 2 * h0
                m[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
        self.m = m

    def value_slope(self, v):
        x, y, m = self.x, self.y, self.m
        if v <= x[0]:
            return y[0] + m[0] * (v - x[0]), m[0]
        if v >= x[-1]:
            return y[-1] + m[-1] * (v - x[-1]), m[-1]
        i = bisect.bisect_right(x, v) - 1
        h = x[i + 1] - x[i]
        s = (v - x[i]) / h
        s2, s3 = s * s, s * s * s
        f = ((2 * s3 - 3 * s2 + 1) * y[i] + (s3 - 2 * s2 + s) * h * m[i]
             + (-2 * s3 + 3 * s2) * y[i + 1] + (s3 - s2) * h * m[i + 1])
        df = ((6 * s2 - 6 * s) * y[i] / h + (3 * s2 - 4 * s + 1) * m[i]
              + (-6 * s2 + 6 * s) * y[i + 1] / h + (3 * s2 - 2 * s) * m[i + 1])
        return f, df

    def __call__(self, v):
        return self.value_slope(v)[0]


def ring_curves(p):
    """A Curve for every band 0..7 from the parameter set's ring_curves.

    A band with two or more points: its own curve. A band with one point: the shape (relative
    slope) of the nearest band with the most points, scaled to that point. A band with none:
    log f at the reference level interpolated (or extrapolated) between the measured bands,
    with that same shape: an estimate, flagged in ring_band_source.
    """
    rc = p["ring_curves"]
    full = [b for b in rc if len(rc[b]["vring"]) >= 2]
    if not full:
        raise ModelError("ring_curves: no band with two or more points")
    out, source = {}, {}
    for b in full:
        out[b] = Curve(rc[b]["vring"], rc[b]["f"])
        source[b] = "measured"

    def shape_from(b):
        best = min(full, key=lambda c: (abs(c - b), -len(rc[c]["vring"]), -c))
        return out[best]

    v_ref = p["vmid_v"] + p["reg_offset_v"]
    for b, cv in rc.items():
        if b in out:
            continue
        sh = shape_from(b)
        f_s, k_s = sh.value_slope(cv["vring"][0])
        out[b] = _scaled(sh, cv["f"][0] / f_s)
        source[b] = "one point, shape of band %d" % min(full, key=lambda c: abs(c - b))
    known = sorted(out)
    logf = {b: math.log(out[b](v_ref)) for b in known}
    for b in range(8):
        if b in out:
            continue
        lo = [k for k in known if k < b]
        hi = [k for k in known if k > b]
        if lo and hi:
            a, c = lo[-1], hi[0]
        elif len(known) >= 2:
            a, c = (known[-2], known[-1]) if lo else (known[0], known[1])
        else:
            a = c = known[0]
        if a == c:
            lf = logf[a]
        else:
            lf = logf[a] + (logf[c] - logf[a]) * (b - a) / (c - a)
        sh = shape_from(b)
        out[b] = _scaled(sh, math.exp(lf) / sh(v_ref))
        source[b] = "estimated from bands %d and %d" % (a, c)
    return out, source


def _scaled(curve, k):
    c = Curve(curve.x, [y * k for y in curve.y]) if len(curve.x) >= 2 else None
    if c is None:
        raise ModelError("cannot scale a one-point curve")
    return c


def band_search_pick(f_of_band, n, f_ref=FREF, w=W_SEARCH):
    """The logic's band search: (picked band, [(band, count), ...] of the trials).

    Counts are floor(W f / (N f_ref)) (fb edges in W reference cycles); the target is W.
    Band 4 first, then 4 -+ 2, then -+ 1: count < W (slow) goes to a higher band, count >= W
    to a lower one. A fourth trial, band 0, only when the third was band 1 and counted W or
    more (so 4 and 2 did too); every other path ends after three. The pick is the slowest
    tried band with count >= W (at or above the target at the search's level, so the loop
    locks at or below it), else the fastest tried band.
    """
    if n not in NSEL_N:
        raise ModelError("N = %r: the divider gives 12, 14 or 16" % (n,))
    trials = []
    band = 4
    for step in (2, 1, 1, None):
        f = f_of_band(band)
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f >= 0):
            raise ModelError("band %d: frequency %r" % (band, f))
        count = int(math.floor(w * f / (n * f_ref) + 1e-12))
        trials.append((band, count))
        at_or_above = count >= w
        if step is None or (len(trials) == 3 and not (band == 1 and at_or_above)):
            break
        band = band - step if at_or_above else band + step
    fast = [bc for bc in trials if bc[1] >= w]
    best = min(fast, key=lambda bc: bc[0]) if fast else max(trials, key=lambda bc: bc[0])
    return best[0], trials


def filter_step(v, u, i, dt, r, c1, c2):
    """Closed form of the filter over DT with a constant current I into vctrl.

    V: v_ctrl (on C2), U: v_c1 (on C1 behind R). Returns (v_ctrl, v_c1) after DT.
    """
    ct = c1 + c2
    q = c1 * u + c2 * v + i * dt
    if c2 <= 0:
        vn = q / ct + i * r
        return vn, q / ct
    tau = r * c1 * c2 / ct
    d_inf = i * r * c1 / ct
    d = d_inf + (v - u - d_inf) * math.exp(-dt / tau)
    return (q + c1 * d) / ct, (q - c2 * d) / ct


class Plant:
    """The analog part of Mulvane, advanced one reference period at a time (see module text).

    Plant(params, seed): params as check_params takes them; seed chooses the ring's start
    delay within ring_start_spread_s (seed 0: the nominal delay), the release phases the
    Plant offers. cycle(ctl, ref_shift_s=0.0): ctl as in the fixed interface; ref_shift_s
    moves ref edge k+1 by that much (a reference phase step or modulation). kick_vctrl(dv)
    adds dv to both filter nodes (a disturbance for loss-of-lock cases).
    """

    def __init__(self, params, seed=0):
        p = check_params(params)
        self.p = p
        self.tref = p["tref_s"]
        self.curves, self.band_source = ring_curves(p)
        self.r, self.c1, self.c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
        self.ct = self.c1 + self.c2
        self.tau_f = self.r * self.c1 * self.c2 / self.ct if self.c2 > 0 else 0.0
        self.tau_r = 1.0 / (2 * math.pi * p["f_reg_hz"])
        self.offset = p["reg_offset_v"] + p.get("reg_offset_extra_v", 0.0)
        self.icp_curve_up = Curve(p["icp_v"], p["icp_up_a"])
        self.icp_curve_dn = Curve(p["icp_v"], p["icp_dn_a"])
        spread = p.get("ring_start_spread_s", 0.0)
        if seed:
            import random
            rnd = random.Random(seed)
            self.ring_start = p["ring_start_s"] + spread * (rnd.random() - 0.5)
        else:
            self.ring_start = p["ring_start_s"]
        v0 = p.get("init_vctrl_v", 0.0)
        # analog state
        self.t = 0.0                  # time of ref edge k (s)
        self.k = 0                    # k
        self.v, self.u, self.vr = v0, v0, 0.0
        self.phi = 0.0
        self.running = False
        self.t_ring_go = INF          # ring's phase starts here after ring_en
        self.t_buf_ok = INF           # divider sees ring edges from here
        self.t_div = INF              # divider released here
        self.count = 0
        self.t_wake_end = -INF        # regulator's slow wake until here
        self.tau_wake = self.tau_r
        # detector
        self.up = self.dn = 0
        self.lup = self.ldn = 0
        self.events = []              # (time, order, kind) pending, absolute times
        self.ctl = {k: 0 for k in CTL_KEYS}
        self.ctl["nsel"] = 2
        self.n = 16
        self.icp_gain = 1.0
        self.next_ref = self.t        # time of the ref edge that starts the next cycle
        self.last_err = None

    # ---- pieces of the closed form ----
    def _current(self):
        c = self.ctl
        if c["cp_en"] and c["reg_en"]:
            i = 0.0
            if self.up:
                i += self.icp_curve_up(self.v) * self.icp_gain
            if self.dn:
                i -= self.icp_curve_dn(self.v) * self.icp_gain
            return i
        if c["preset"]:
            return 0.0
        return -self.p["i_leak_a"]

    def _coeffs(self, i, t_abs):
        """(a0, a1, a2, tau_v) of v_ctrl and (b0, b1, b2, b3, tau_r) of v_ring from now."""
        if self.ctl["preset"]:
            rp = self.p["r_preset_ohm"]
            tv = rp * self.ct
            vinf = self.p["vmid_v"] + i * rp
            a0, a1, a2 = vinf, 0.0, self.v - vinf
        elif self.c2 > 0:
            d_inf = i * self.r * self.c1 / self.ct
            q = self.c1 * self.u + self.c2 * self.v
            a0 = (q + self.c1 * d_inf) / self.ct
            a1 = i / self.ct
            a2 = self.c1 * (self.v - self.u - d_inf) / self.ct
            tv = self.tau_f
        else:
            raise ModelError("c2_f = 0 is not modelled")
        if self.ctl["reg_en"]:
            tr = self.tau_wake if t_abs < self.t_wake_end else self.tau_r
            if abs(tv - tr) < 1e-6 * tr:
                tr *= 1.000001
            b1 = a1
            b0 = a0 + self.offset - a1 * tr
            b2 = a2 * tv / (tv - tr)
        else:
            tr = self.p["vring_off_tau_s"]
            b0 = b1 = b2 = 0.0
        b3 = self.vr - b0 - b2
        return (a0, a1, a2, tv), (b0, b1, b2, b3, tr)

    def _state_at(self, dt, a, b, i):
        """(v, u, vr) after DT under the coefficients A, B (filter state from its closed form)."""
        a0, a1, a2, tv = a
        b0, b1, b2, b3, tr = b
        ev = math.exp(-dt / tv)
        v = a0 + a1 * dt + a2 * ev
        if self.ctl["preset"]:
            u = v
        else:
            q = self.c1 * self.u + self.c2 * self.v + i * dt
            u = (q - self.c2 * v) / self.c1
        vr = b0 + b1 * dt + b2 * ev + b3 * math.exp(-dt / tr)
        return v, u, vr

    def _advance(self, t_to):
        """Advance the analog state from self.t_now to T_TO (no event inside); ring edges
        inside are counted by the divider; returns the time of an fb-making edge's fb if one
        falls before T_TO (the state then stands at that ring edge), else None."""
        while self.t_now < t_to - 1e-18:
            t0 = self.t_now
            h = min(t_to - t0, H_STEP)
            i = self._current()
            a, b = self._coeffs(i, t0)
            # ring phase over [0, h]: f0 + K (v_ring - vr0), closed form
            run = self.running and t0 >= self.t_ring_go
            if run:
                f0, k = self.curves[self.ctl["band"]].value_slope(self.vr)
                if self.vr < self.p["ring_vstop_v"] or f0 <= 0:
                    run = False
            if not run:
                self.v, self.u, self.vr = self._state_at(h, a, b, i)
                self.t_now = t0 + h
                continue
            b0, b1, b2, b3, tr = b
            tv = a[3]
            vr0 = self.vr
            c0 = f0 - k * vr0

            def phase(dt):
                return (c0 * dt + k * (b0 * dt + 0.5 * b1 * dt * dt
                                       + b2 * tv * (1 - math.exp(-dt / tv))
                                       + b3 * tr * (1 - math.exp(-dt / tr))))

            def freq(dt):
                return c0 + k * (b0 + b1 * dt + b2 * math.exp(-dt / tv) + b3 * math.exp(-dt / tr))

            dphi = phase(h)
            first = math.floor(self.phi) + 1          # next whole number
            n_edges = int(math.floor(self.phi + dphi) - math.floor(self.phi))
            counting = self.ctl["div_run"] and t0 >= self.t_buf_ok
            if n_edges > 0 and counting:
                need = self.n - self.count             # edges to the next fb
                if need <= n_edges:
                    # solve for the fb-making edge exactly
                    target = first + need - 1 - self.phi
                    lo, hi = 0.0, h
                    x = target / max(dphi / h, 1.0)
                    for _ in range(60):
                        if not lo <= x <= hi:
                            x = 0.5 * (lo + hi)
                        g = phase(x) - target
                        if abs(g) < 1e-12:
                            break
                        if g > 0:
                            hi = x
                        else:
                            lo = x
                        fx = freq(x)
                        x = x - g / fx if fx > 0 else 0.5 * (lo + hi)
                    te = t0 + x
                    self.v, self.u, self.vr = self._state_at(x, a, b, i)
                    self.phi = first + need - 1
                    self.t_now = te
                    self.count = 0
                    return te + self.p["div_delay_s"]
                self.count += n_edges
            self.v, self.u, self.vr = self._state_at(h, a, b, i)
            self.phi += dphi
            self.t_now = t0 + h
        self.t_now = t_to
        return None

    # ---- events ----
    def _push(self, t, kind):
        self.events.append((t, kind))
        self.events.sort(key=lambda e: e[0])

    def _drop(self, kinds):
        self.events = [e for e in self.events if e[1] not in kinds]

    def _pfd_edge(self, which, t):
        if not self.ctl["pfd_rstb"]:
            return
        self._push(t + self.p["t_pfd_s"], which + "_rise")
        self._push(t + self.p["tau_w_s"], "l" + which + "_clk")

    def _event(self, t, kind, fbs):
        if kind == "ctl":
            self._apply_ctl(t)
        elif kind == "fb":
            fbs.append(t)
            self._pfd_edge("dn", t)
        elif kind == "up_rise" or kind == "dn_rise":
            if kind == "up_rise":
                self.up = 1
            else:
                self.dn = 1
            if self.up and self.dn and not any(e[1] == "rst" for e in self.events):
                self._push(t + self.p["t_rst_s"], "rst")
        elif kind == "rst":
            self.up = self.dn = 0
        elif kind == "lup_clk":
            self.lup = self.up
        elif kind == "ldn_clk":
            self.ldn = self.dn
        # ring_go and buf_ok only mark where the ring starts and the divider starts to see it

    def _apply_ctl(self, t):
        new, old = self.pending_ctl, self.ctl
        self.ctl = dict(new)
        self.n = NSEL_N[new["nsel"]]
        gains = self.p.get("icp_code_gain")
        self.icp_gain = gains[new["icp"]] if gains else 1.0
        if new["preset"] and not old["preset"]:
            q = self.c1 * self.u + self.c2 * self.v
            self.v = self.u = q / self.ct          # R bypassed: C1 and C2 share their charge
        if new["reg_en"] and not old["reg_en"]:
            dv = abs(self.v + self.offset - self.vr)
            w = self.p["reg_wake_s"]
            if w > 0 and dv > 5e-3:
                self.tau_wake = max(self.tau_r, w / math.log(dv / 5e-3))
                self.t_wake_end = t + w
        if new["ring_en"] and not old["ring_en"]:
            self.running = True
            self.t_ring_go = t + max(self.ring_start, 0.0)
            self.phi = -1e-9
            self._push(self.t_ring_go, "ring_go")
        if not new["ring_en"] and old["ring_en"]:
            self.running = False
            self.t_ring_go = INF
            self.phi = 0.0
        if new["buf_en"] and not old["buf_en"]:
            self.t_buf_ok = t + self.p["buf_recover_s"]
            self._push(self.t_buf_ok, "buf_ok")
        if not new["buf_en"]:
            self.t_buf_ok = INF
        if new["div_run"] and not old["div_run"]:
            self.count = 0
            self.t_div = t
            # the dividers' release is retimed on dclk's falling edge (analog/div2.sp): one that
            # comes while dclk is low (phi's fraction in [1/2, 1)) waits for the next falling
            # edge, so the count starts one rising edge later than for a release while dclk is
            # high; before the ring runs and the buffers recover, the count starts as they do
            if (self.running and t >= self.t_ring_go and t >= self.t_buf_ok
                    and self.phi % 1.0 >= 0.5):
                self.count = -1
        if not new["div_run"]:
            self.count = 0
            self._drop(("fb",))
        if not new["pfd_rstb"]:
            self.up = self.dn = self.lup = self.ldn = 0
            self._drop(("up_rise", "dn_rise", "rst", "lup_clk", "ldn_clk"))

    def kick_vctrl(self, dv):
        """Move both filter nodes by DV volts (a disturbance; the charge it implies is added)."""
        self.v += dv
        self.u += dv

    def cycle(self, ctl, ref_shift_s=0.0):
        """One reference period: from ref edge k (now) to ref edge k+1 (see module text)."""
        c = {}
        for k in CTL_KEYS:
            if k not in ctl:
                raise ModelError("control %s missing" % k)
            c[k] = int(ctl[k])
        c["icp"] = int(ctl.get("icp", 4))
        if not 0 <= c["band"] <= 7 or not 0 <= c["nsel"] <= 2 or not 0 <= c["icp"] <= 7:
            raise ModelError("control out of range: %r" % (ctl,))
        for k in CTL_KEYS[2:]:
            if c[k] not in (0, 1):
                raise ModelError("control %s = %r, not 0/1" % (k, ctl[k]))
        t_k = self.t
        self.k += 1
        t_end = self.k * self.tref + ref_shift_s      # no sum of periods: no drift
        if t_end <= t_k:
            raise ModelError("ref shift leaves no reference period")
        self.t_now = t_k
        fbs = []
        # ref edge k (with the controls as they were before edge k)
        self._pfd_edge("up", t_k)
        self.pending_ctl = c
        self._push(t_k + self.p["t_cq_s"], "ctl")
        while True:
            te = self.events[0][0] if self.events else INF
            stop = min(te, t_end)
            fb_t = self._advance(stop)
            if fb_t is not None:
                self._push(fb_t, "fb")
                continue
            if te <= t_end:
                t_ev, kind = self.events.pop(0)
                self._event(t_ev, kind, fbs)
                continue
            break
        self.t = t_end
        rel = [tf - t_k for tf in fbs]
        err = None
        if rel:
            x = rel[-1]
            period = t_end - t_k
            err = x if x <= period / 2 else x - period
        elif self.last_err is not None and self.last_err < 0:
            # no fb in this period: the comparison at ref edge k took the fb just before it
            err = self.last_err
        self.last_err = err if rel else None
        f_ring = self.curves[self.ctl["band"]](self.vr) if self.running else 0.0
        return {"fb": rel, "lup": int(self.lup), "ldn": int(self.ldn), "phase_err_s": err,
                "vctrl": self.v, "f_ring": max(f_ring, 0.0), "t": t_end}

    # ---- helpers for benches and tests ----
    def f_of_band(self, band, vctrl=None):
        """Ring frequency in BAND with v_ring settled at VCTRL (default vmid) plus the offset."""
        v = self.p["vmid_v"] if vctrl is None else vctrl
        return self.curves[band](v + self.offset)

    def lock_vctrl(self, band, n=16, f_ref=None):
        """v_ctrl at which BAND runs at N f_ref (bisection); ModelError if out of reach."""
        f_t = n * (f_ref or 1.0 / self.tref)
        lo, hi = 0.05, self.p["vdd_v"]
        g = lambda v: self.f_of_band(band, v) - f_t
        if g(lo) > 0 or g(hi) < 0:
            raise ModelError("band %d does not reach %.4g Hz" % (band, f_t))
        for _ in range(100):
            m = 0.5 * (lo + hi)
            if g(m) > 0:
                hi = m
            else:
                lo = m
        return 0.5 * (lo + hi)

    def kvco(self, band, vctrl):
        """df/dv_ctrl (Hz/V) of BAND at VCTRL (offset included), from the ring curve."""
        return self.curves[band].value_slope(vctrl + self.offset)[1]

    def start_locked(self, band, n=16, vctrl=None):
        """Put the plant in lock at BAND and N: every control on, v_ctrl at the lock point,
        the ring and divider running so that fb fell on ref edge k (now). Returns the ctl dict."""
        v = self.lock_vctrl(band, n) if vctrl is None else vctrl
        self.v = self.u = v
        self.vr = v + self.offset
        c = {"band": band, "nsel": NSEL_N.index(n), "reg_en": 1, "ring_en": 1, "buf_en": 1,
             "cp_en": 1, "preset": 0, "div_run": 1, "pfd_rstb": 1, "icp": 4}
        self.ctl = dict(c)
        self.n = n
        self.running = True
        self.t_ring_go = -INF
        self.t_buf_ok = -INF
        self.t_div = -INF
        self.events = []
        f = self.curves[band](self.vr)
        # the last fb-making ring edge was div_delay before now: phi advanced since then
        self.phi = self.p["div_delay_s"] * f
        self.count = 0
        self.up = self.dn = self.lup = self.ldn = 0
        # fb fell on this ref edge: its dn follows, as the ref edge's up will
        self._push(self.t + self.p["t_pfd_s"], "dn_rise")
        self._push(self.t + self.p["tau_w_s"], "ldn_clk")
        return c


def step_run(plant, ctl, step_s, before=64, after=2048):
    """Phase step of ref by STEP_S on a plant already running with CTL (e.g. start_locked).

    Returns (ref_times, fb_times): ref edges 1 .. BEFORE + AFTER - 1 and every fb edge; the
    step lands on ref edge BEFORE (every later ref edge STEP_S late).
    """
    ref, fb = [], []
    for k in range(before + after):
        t_k = plant.t
        if k:                  # ref edge 0's fb may have fallen on it, before the record
            ref.append(t_k)
        nxt = step_s if k + 1 >= before else 0.0
        out = plant.cycle(ctl, ref_shift_s=nxt)
        fb += [t_k + x for x in out["fb"]]
    return ref, fb


def transfer_from_step(ref, fb, step_s, tref, f):
    """|H| (complex) of fb phase over ref phase at frequencies F from a ref phase step.

    Each ref edge is paired with its nearest fb edge; the fb phase x_k = fb_k - k tref (mean of
    the cycles before the step removed). Its first difference over STEP_S is the impulse
    response h_k (the step lands at the first ref edge whose time is late), so
    H(f) = sum h_k exp(-j 2 pi f k tref). Raises ModelError where the pairing fails.
    """
    import numpy as np
    ref = np.asarray(ref, float)
    fb = np.asarray(fb, float)
    if len(ref) < 16 or len(fb) < len(ref) // 2:
        raise ModelError("too few edges for a transfer (%d ref, %d fb)" % (len(ref), len(fb)))
    k0 = ref[0]
    nom = k0 + np.arange(len(ref)) * tref
    steps = np.nonzero(np.abs(ref - nom - step_s) < 1e-15 + abs(step_s) * 1e-6)[0]
    if len(steps) == 0 or not np.all(np.abs(ref[steps[0]:] - nom[steps[0]:] - step_s) < 1e-14):
        raise ModelError("no clean ref step of %g s in the record" % step_s)
    k_step = int(steps[0])
    idx = np.searchsorted(fb, ref)
    pair = []
    for j, t in enumerate(ref):
        cands = [fb[i] for i in (idx[j] - 1, idx[j]) if 0 <= i < len(fb)]
        if not cands:
            raise ModelError("ref edge %d has no fb edge" % j)
        best = min(cands, key=lambda x: abs(x - t))
        if abs(best - t) > tref / 2:
            raise ModelError("ref edge %d: nearest fb edge %.3g s away" % (j, best - t))
        pair.append(best)
    x = np.array(pair) - nom
    if k_step < 4:
        raise ModelError("too few cycles before the step")
    x = x - np.mean(x[:k_step])
    h = np.diff(x[k_step - 1:]) / step_s
    k = np.arange(len(h))
    fz = np.asarray(f, float)
    return np.exp(-2j * np.pi * np.outer(fz, k) * tref) @ h


def closed_loop_figures(f, hmag):
    """(bw_hz, peaking_db) of |H| sampled at F (rising): first fall below 1/sqrt(2) (log
    interpolation) and the largest |H| in dB. ModelError if |H| never falls 3 dB."""
    import numpy as np
    f = np.asarray(f, float)
    m = np.asarray(hmag, float)
    if len(f) != len(m) or len(f) < 3 or np.any(np.diff(f) <= 0) or np.any(m <= 0):
        raise ModelError("need a rising frequency grid and positive magnitudes")
    lvl = 1 / math.sqrt(2)
    below = np.nonzero(m < lvl)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("|H| does not fall through -3 dB inside the grid")
    j = below[0]
    a = math.log(m[j - 1] / lvl) / math.log(m[j - 1] / m[j])
    bw = math.exp(math.log(f[j - 1]) + a * (math.log(f[j]) - math.log(f[j - 1])))
    return bw, 20 * math.log10(float(np.max(m[:j + 1])))
