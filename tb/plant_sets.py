"""Parameter sets the logic bench derives from a corner's plant parameters.

too_slow(params): the same plant with its ring table scaled so that every band, anywhere in
the control window, runs below N x 250 MHz at N = 16 (4.0 GHz): the search that cannot succeed.
dead_ring(params): the same plant with the ring's stop level above the supply (ring_vstop_v =
1.0 V against vdd = 0.7 V), so the ring never starts and the Plant never gives fb.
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
