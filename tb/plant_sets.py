"""Parameter sets the logic bench derives from a corner's plant parameters.

too_slow(params): the same plant with its ring table scaled so that every band, anywhere in
the control window, runs below N x 250 MHz at N = 16 (4.0 GHz): the search that cannot succeed.
dead_ring(params): the same plant with the ring's stop level above the supply (ring_vstop_v =
1.0 V against vdd = 0.7 V), so the ring never starts and the Plant never gives fb.
band0_fast(params, n), band0_slow(params, n): the same plant with its ring table scaled (every
band by one factor) so that at vmid bands 4, 2 and 1 all run above N x 250 MHz, the path on
which the search makes its fourth trial, band 0: band0_fast puts band 0 half a band step above
the target (floor count 65 or 66 on the corner sets: the pick is band 0), band0_slow puts the
target halfway between bands 0 and 1 (band 0 61 or 62, band 1 65 or 66: the pick is band 1). Half a
step is half of log(f1 / f0) at vmid (band 1 runs 6 to 8 % above band 0 on the corner sets),
so on those sets the window's one extra edge (a window holds the floor count or one more)
cannot move a count across 64. The logic bench runs both at N = 12 on the tt set: the
search's four-trial path.
"""
import copy

SLOW_SCALE = 0.5     # band 7 at vctrl = vdd runs 6.8 to 7.7 GHz in the first sets; half is < 4 GHz


def too_slow(params):
    p = copy.deepcopy(params)
    if "ring_curves" in p:                     # the model's table: f(vring) per band
        for cv in p["ring_curves"].values():
            cv["f"] = [f * SLOW_SCALE for f in cv["f"]]
        p["source"] = "%s, ring frequencies x %g (tb/plant_sets.py: every band too slow)" % (
            p.get("source", "?"), SLOW_SCALE)
        return p
    raise KeyError("too_slow: no ring frequency table found in the parameter set (keys: %s)"
                   % ", ".join(sorted(p)))


def dead_ring(params):
    p = copy.deepcopy(params)
    if "ring_vstop_v" not in p:
        raise KeyError("dead_ring: no ring_vstop_v in the parameter set (keys: %s)"
                       % ", ".join(sorted(p)))
    p["ring_vstop_v"] = 1.0
    p["source"] = "%s, ring_vstop_v = 1.0 V (tb/plant_sets.py: a ring that never starts)" % (
        p.get("source", "?"),)
    return p


def _ring_table(params):
    if "ring_curves" not in params:
        raise KeyError("no ring frequency table found in the parameter set (keys: %s)"
                       % ", ".join(sorted(params)))


def _ring_scaled(params, k, why):
    _ring_table(params)
    p = copy.deepcopy(params)
    for cv in p["ring_curves"].values():
        cv["f"] = [f * k for f in cv["f"]]
    p["source"] = "%s, ring frequencies x %.4f (tb/plant_sets.py: %s)" % (
        p.get("source", "?"), k, why)
    return p


def _band0_at(params, n, half_steps, why):
    """Ring table x k with band 0 at vmid at N f_ref (f1 / f0)^(half_steps / 2)."""
    from model.mulvane import Plant
    _ring_table(params)
    pl = Plant(params)
    f0, f1 = pl.f_of_band(0), pl.f_of_band(1)
    k = n / pl.tref * (f1 / f0) ** (half_steps / 2.0) / f0
    return _ring_scaled(params, k, why)


def band0_fast(params, n=12):
    return _band0_at(params, n, +1, "at N = %d band 0 half a band step fast at vmid" % n)


def band0_slow(params, n=12):
    return _band0_at(params, n, -1, "at N = %d the target between bands 0 and 1 at vmid" % n)
