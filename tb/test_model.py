"""The cases the model bench runs through tb/run.py's run_cases: cold start and relock at
N = $MULVANE_N (12, 14 or 16; 16 when unset) on the parameter set in $MULVANE_PARAMS, figures
appended to $MULVANE_FIGURES. They
measure and do not judge (the model bench's rows do); a case fails only if it cannot run.
Relock is run once for each Plant seed in $MULVANE_SEEDS (a JSON list): the seed sets the
ring's start delay within the parameter set's spread, which is the release phase at the wake.
"""
import json
import os

import cocotb

from tb.harness import load_params
from tb.test_ctrl import cold_start, record, standby_relock


def _n():
    n = int(os.environ.get("MULVANE_N", "16"))
    if n not in (12, 14, 16):
        raise ValueError("MULVANE_N = %d: the divider gives 12, 14 or 16" % n)
    return n


@cocotb.test()
async def model_coldstart(dut):
    params = load_params(path=os.environ["MULVANE_PARAMS"])
    loop, s, t_us = await cold_start(dut, None, _n(), params=params, judge=False, seed=0)
    record("coldstart", seed=0, coldstart_us=t_us, band=loop.log[-1]["band"])
    dut._log.info("cold start: %s us", t_us)


@cocotb.test()
async def model_relock(dut):
    params = load_params(path=os.environ["MULVANE_PARAMS"])
    for seed in json.loads(os.environ.get("MULVANE_SEEDS", "[0]")):
        loop, relock_ns, droop_mv = await standby_relock(dut, None, params=params,
                                                         judge=False, seed=seed, n=_n())
        record("relock", seed=seed, relock_ns=relock_ns, droop_mv=droop_mv)
        dut._log.info("relock, seed %d: %s ns", seed, relock_ns)
