"""Parameter sets the logic bench derives from a corner's plant parameters.

too_slow(params): the same plant with its ring table scaled so that every band, anywhere in
the control window, runs below N x 250 MHz at N = 16 (4.0 GHz): the search that cannot succeed.
"""
import copy

SLOW_SCALE = 0.6     # the plan's fastest band tops out near 5.3 GHz at fast: 0.6 x is < 3.2 GHz


def too_slow(params):
    p = copy.deepcopy(params)
    if "f_band_hz" in p:                       # the stand-in's table: f at vmid per band
        p["f_band_hz"] = [f * SLOW_SCALE for f in p["f_band_hz"]]
        return p
    raise KeyError("too_slow: no ring frequency table found in the parameter set (keys: %s)"
                   % ", ".join(sorted(p)))
