"""A small stand-in for the model's Plant (model/mulvane.py), with the same interface.

It is used only until the model's Plant is in the tree, and by the logic's own unit checks of
the harness; the logic bench's cases run on model/mulvane.py. Equations, per reference period
[k, k+1] of length T, with the logic's outputs as they are just after edge k:

    preset (reg_en and preset):  v <- vmid + (v - vmid) exp(-T / tau_preset)   (C1 and C2 alike)
    ring:     f = f_band[band] + kvco[band] (v - vmid), held at phase theta while stopped;
              it starts ring_start_s after the edge on which ring_en (with reg_en) rises
    divider:  after div_run rises, fb on every N-th ring rising edge (theta integer crossings)
    PFD:      up set by ref (t = 0), dn by fb, both cleared when both are set; pfd_rstb = 0
              clears both and the flags. lup = up at tau_w after ref; ldn = dn at tau_w after fb
    pump:     Q = Icp (t_up_only - t_dn_only) while cp_en
    filter:   v_c1 += Q / (C1 + C2) (integral path); the resistor's proportional kick moves
              the ring's phase by kvco R Q (cycles) at the end of the period
    standby:  leakage I_leak out of C1 + C2 while the pump is off and preset is low

kick_vctrl(dv) adds dv to the control voltage (a disturbance for the loss-of-lock cases).
"""
import math

NOMINAL = {
    # stand-in values of the order of the plan's (architecture, "Loop, bands and gain");
    # not a run result: they exist to develop the logic's bench against
    "tt": {"vmid": 0.411, "f_band_hz": [3.05e9, 3.26e9, 3.49e9, 3.60e9, 3.85e9, 3.98e9, 4.08e9, 4.67e9],
           "kvco_hz_per_v": 10.0e9},
    "slow": {"vmid": 0.382, "f_band_hz": [2.55e9, 2.73e9, 2.92e9, 3.01e9, 3.22e9, 3.33e9, 3.50e9, 3.95e9],
             "kvco_hz_per_v": 9.5e9},
    "fast": {"vmid": 0.439, "f_band_hz": [3.50e9, 3.74e9, 3.86e9, 3.98e9, 4.02e9, 4.30e9, 4.60e9, 5.27e9],
             "kvco_hz_per_v": 10.3e9},
}
COMMON = {"f_ref": 250e6, "icp": 40e-6, "r": 2000.0, "c1": 100e-12, "c2": 2.5e-12,
          "tau_preset": 0.12e-6, "tau_w": 150e-12, "ring_start_s": 0.5e-9, "i_leak": 0.2e-9}


def nominal(corner):
    p = dict(COMMON)
    p.update(NOMINAL[corner])
    return p


class StandInPlant:
    def __init__(self, params, seed=0):
        p = dict(COMMON)
        p.update(params)
        self.p = p
        self.tref = 1.0 / p["f_ref"]
        self.n = 16
        self.v = 0.0
        self.theta = 0.0
        self.t = 0.0
        self.ring_on = False
        self.div_on = False
        self.next_fb = None
        self.up = self.dn = False
        self.t_up = self.t_dn = None
        self.lup = self.ldn = 0
        self.ldn_pending = None
        self.kick_dv = 0.0

    def kick_vctrl(self, dv):
        self.kick_dv += dv

    def f_ring(self, band):
        p = self.p
        kv = p["kvco_hz_per_v"]
        kv = kv[band] if isinstance(kv, list) else kv
        return max(p["f_band_hz"][band] + kv * (self.v - p["vmid"]), 1e6)

    def cycle(self, ctl):
        p, T = self.p, self.tref
        self.n = (12, 14, 16)[ctl["nsel"]]
        self.v += self.kick_dv
        self.kick_dv = 0.0
        if ctl["reg_en"] and ctl["preset"]:
            self.v = p["vmid"] + (self.v - p["vmid"]) * math.exp(-T / p["tau_preset"])
        run = bool(ctl["reg_en"] and ctl["ring_en"])
        t0 = 0.0
        if run and not self.ring_on:
            t0 = min(p["ring_start_s"], T)
        self.ring_on = run
        if ctl["div_run"] and not self.div_on:
            self.next_fb = math.floor(self.theta) + self.n
        self.div_on = bool(ctl["div_run"])
        f = self.f_ring(ctl["band"]) if run else 0.0
        fbs = []
        if self.div_on and f > 0:
            while True:
                tf = t0 + (self.next_fb - self.theta) / f
                if tf > T:
                    break
                fbs.append(max(tf, 1e-15))
                self.next_fb += self.n
        if run:
            self.theta += f * (T - t0)
        # detector and pump
        q, err = 0.0, None
        if not ctl["pfd_rstb"]:
            self.up = self.dn = False
            self.lup = self.ldn = 0
            self.ldn_pending = None
        else:
            ev = [(0.0, "ref"), (p["tau_w"], "lup")] + [(tf, "fb") for tf in fbs]
            if self.ldn_pending is not None:
                ev.append((self.ldn_pending, "ldn"))
                self.ldn_pending = None
            for tf in fbs:
                if tf + p["tau_w"] <= T:
                    ev.append((tf + p["tau_w"], "ldn"))
                else:
                    self.ldn_pending = tf + p["tau_w"] - T
            ev.sort(key=lambda e: (e[0], e[1] != "ref"))
            tl = 0.0
            for te, kind in ev:
                q += self._charge(ctl, te - tl)
                tl = te
                if kind == "ref":
                    self.up, self.t_up = True, self.t + te
                elif kind == "fb":
                    self.dn, self.t_dn = True, self.t + te
                elif kind == "lup":
                    self.lup = int(self.up)
                else:
                    self.ldn = int(self.dn)
                if self.up and self.dn:
                    err = self.t_dn - self.t_up
                    self.up = self.dn = False
            q += self._charge(ctl, T - tl)
        c = p["c1"] + p["c2"]
        self.v += q / c
        if run:
            self.theta += self._kv(ctl["band"]) * p["r"] * q
        if not ctl["cp_en"] and not ctl["preset"]:
            self.v -= p["i_leak"] * T / c
        self.t += T
        return {"fb": fbs, "lup": self.lup, "ldn": self.ldn, "phase_err_s": err,
                "vctrl": self.v, "f_ring": f, "t": self.t}

    def _kv(self, band):
        kv = self.p["kvco_hz_per_v"]
        return kv[band] if isinstance(kv, list) else kv

    def _charge(self, ctl, dt):
        if not ctl["cp_en"] or dt <= 0:
            return 0.0
        if self.up and not self.dn:
            return self.p["icp"] * dt
        if self.dn and not self.up:
            return -self.p["icp"] * dt
        return 0.0
