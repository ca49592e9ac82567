"""Random jitter of the locked output at slow, by source: an estimate (first cut, API only).

Filled in below; the call is fixed:

    estimate(c, folder, band, vctrl, loop) -> dict
"""


def estimate(c, folder, band, vctrl, loop):
    raise NotImplementedError("jitter estimate not built yet")
