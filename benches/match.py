"""Match bench: the detector and the charge pump under fixed-seed threshold mismatch, at tt.

Run by signoff at tt, from the repo root. The kit has no mismatch models, so signoff's own
samples cannot run here (signoff/pending, mismatch_samples); the bench draws its own fixed
seeds, SEEDS, as the buffer's and the wake bench's mismatch runs do: each seed gives a
threshold offset to every transistor of the detector (pfd) and the pump (cp), normal with
15 mV sigma (buffer.SIGMA), applied with ngspice `alter` of the model's delvtrand before each
transient. The decks are the pump bench's (benches/pump.py): bias, vmid, detector, pump and
filter as transistors, every control through kit inverters; each lock run nine reference
cycles at a 20 ps largest step, its charge and ripple over the last four; the flag deck at
20 ps. Per seed:

 lock0 / lockd  ref and fb at 250 MHz, vctrl at 0.40 V, fb in phase and fb DELTA late: the net
                charge into the filter a cycle at each. Its slope in the offset is the pump
                current that the loop sees; the static phase offset is where the charge is 0.
 lock           fb at that offset (again from the secant of the last two points while the net
                charge is above Q_TOL, up to SECANT_RUNS runs): the residual charge, and the 250 MHz
                ripple on vctrl, whose spur is taken with KVCO_GHZ_V = 25 GHz/V, the top of the
                ring's budgeted gain (the pump bench's measured gain needs ring decks that this
                bench does not run; 6 to 10.4 GHz/V were measured at the lock points), so the
                spur here is an upper bound.
 flags          the pump bench's flag cases: wrong decisions of the late flags.

The same lock0 / lockd pair without offsets gives the nominal Icp that the loop sees; the
spread is the largest |Icp_seed / Icp_nominal - 1| over the seeds, in per cent (the loop's
bandwidth scales with Icp).

The seeds and the nominal pair run WORKERS simulators at once (one thread each; the variable
MULVANE_WORKERS sets fewer on a machine with fewer cores). With MULVANE_STEPS=1 it runs
instead the step proof (steps_proof): seed 1 at the steps above and at the steps before
(lock runs 5 ps, flags 10 ps), printing steps_* lines. Prints, each as `name = number`:
spo_worst_ps (the offset of largest magnitude over the seeds, fb late is +), spo_min_ps,
spo_max_ps, spur_worst_dbc, ripple_max_uv, residual_max_fc, flag_errors (all seeds),
flag_checks, icp_nominal_ua, icp_min_ua, icp_max_ua, icp_spread_pct, seeds, cpu_s; and a #
line a seed.
"""
import os
import sys

# Run as a script, Python puts benches/ first on the path, where benches/model.py would hide
# the model package: take it off (the project root comes from PYTHONPATH).
if sys.path and os.path.abspath(sys.path[0]) == os.path.dirname(os.path.abspath(__file__)):
    sys.path.pop(0)

import numpy as np

from model import measure, spice
from benches import buffer, pump, vco

MC_BLOCKS = (("xpfd", "pfd"), ("xcp", "cp"))
SEEDS = (1, 2, 3, 4)
WORKERS = int(os.environ.get("MULVANE_WORKERS", "3"))
DELTA = 20e-12               # fb offset of the second lock run
SECANT_RUNS = 3              # lock runs at the secant's offset, at most
Q_TOL = 0.02e-15             # net charge a cycle taken as balanced: 0.5 ps of a 40 uA pump
KVCO_GHZ_V = pump.KVCO_GHZ_V
# lock runs of the pump bench's length (nine cycles, the last four read) at a 20 ps largest
# step (5 ps before), and its flag deck (20 ps; 10 before): steps_proof (MULVANE_STEPS=1)
# reruns seed 1 at both. Under mismatch the ripple is the up and down pulses' difference, not
# a residual charge's, and holds at 20 ps (seed 1: -77.28 / -77.42 dBc at 20 / 5 ps, tt)
LOCK_STEP = 20e-12
LOCK = dict(cycles=pump.LOCK_CYCLES, maxstep=LOCK_STEP, window=pump.LOCK_WINDOW)
# (nine cycles for lock0 too: its offsets held within 0.03 ps of the 16-cycle runs' at tt)


def mismatch(c, seed):
    """`alter` lines: delvtrand for every transistor of the detector and the pump, N(0, SIGMA)
    from SEED (the same draw for the same seed and netlist)."""
    rng = np.random.default_rng(seed)
    shifts = {}
    for inst, cell in MC_BLOCKS:
        for name in vco.devices(c, cell):
            shifts["%s.%s" % (inst, name)] = float(rng.normal(0.0, buffer.SIGMA))
    return vco.alter_lines(shifts)


def offset_zero(q0, qd, delta=DELTA):
    """(offset, slope): the fb offset at which the net charge a cycle is 0, from Q0 (fb in
    phase) and QD (fb DELTA late), and the slope dQ/d(offset) in A. fb late widens the up
    pulse, so the slope is +Icp for a pump of the right sign."""
    slope = (qd - q0) / delta
    if slope == 0 or not np.isfinite(slope):
        raise measure.MeasureError("no change of the net charge with the fb offset")
    return -q0 / slope, slope


def one_seed(c, seed, lock=LOCK, flag_step=pump.FLAG_STEP, flags=True, folder=None):
    """The decks of SEED, in a folder of their own (FOLDER, default seedN): a dict of its
    figures. LOCK: lock_run's settings; FLAG_STEP: the flag deck's largest step; FLAGS: False
    leaves the flag deck out (errors and checks 0)."""
    alters = mismatch(c, seed)
    cs = dict(c, dir=c["dir"] / (folder or "seed%d" % seed))
    q0, _, _ = pump.lock_run(cs, "lock0", 0.0, alters=alters, **lock)
    qd, _, _ = pump.lock_run(cs, "lockd", DELTA, alters=alters, **lock)
    spo, slope = offset_zero(q0, qd)
    pts = [(0.0, q0), (DELTA, qd)]
    for k in range(SECANT_RUNS):
        q1, amp, _ = pump.lock_run(cs, "lock%s" % (k + 1 if k else ""), spo, alters=alters,
                                   **lock)
        if abs(q1) <= Q_TOL:
            break
        # the charge is not linear in the offset (up and dn sources differ under mismatch):
        # one more secant step from this point and the nearer of the previous two
        near = min(pts, key=lambda p: abs(p[0] - spo))
        pts = [near, (spo, q1)]
        (ta, qa), (tb, qb) = pts
        spo, slope = ta + offset_zero(qa, qb, tb - ta)[0], (qb - qa) / (tb - ta)
    else:
        raise measure.MeasureError("seed %d: net charge %.3f fC a cycle after %d secant steps"
                                   % (seed, q1 * 1e15, SECANT_RUNS))
    errors = checks = 0
    if flags:
        errors, checks, _, _ = pump.flag_sequence(cs, alters=alters, maxstep=flag_step)
    r = {"spo": spo, "icp": slope, "q1": q1, "amp": amp, "errors": errors, "checks": checks,
         "spur": pump.spur_dbc(KVCO_GHZ_V * 1e9, amp, pump.FREF)}
    for k, v in r.items():
        if not np.isfinite(v):
            raise measure.MeasureError("seed %d: %s is not finite" % (seed, k))
    print("# seed %d: spo %.2f ps, loop Icp %.2f uA, residual %.3f fC, ripple %.1f uV, spur "
          "%.1f dBc, flag errors %d of %d" % (seed, spo * 1e12, slope * 1e6, q1 * 1e15,
                                              amp * 1e6, r["spur"], errors, checks), flush=True)
    return r


def nominal(c):
    """The Icp that the loop sees with no offsets: the slope of lock0 / lockd, in A."""
    cs = dict(c, dir=c["dir"] / "nominal")
    q0, _, _ = pump.lock_run(cs, "lock0", 0.0, **LOCK)
    qd, _, _ = pump.lock_run(cs, "lockd", DELTA, **LOCK)
    icp = offset_zero(q0, qd)[1]
    if not (np.isfinite(icp) and icp > 0):
        raise measure.MeasureError("nominal Icp %r is not a positive number" % icp)
    print("# nominal: loop Icp %.2f uA" % (icp * 1e6), flush=True)
    return icp


def spread_pct(icps, icp0):
    """Largest |Icp / ICP0 - 1| over ICPS, in per cent."""
    if not icps or not icp0 > 0:
        raise measure.MeasureError("no Icp to compare, or a nominal Icp that is not positive")
    return max(abs(i / icp0 - 1) for i in icps) * 100


def steps_proof(c):
    """MULVANE_STEPS=1: seed 1's decks (lock pair, secant, flags) at the bench's steps and at
    the steps before the cut (lock runs 5 ps, flags 10 ps), prints steps_* lines."""
    e = spice.emit
    old = dict(LOCK, maxstep=5e-12)
    for tag, lock, fstep in (("new", LOCK, pump.FLAG_STEP), ("old", old, 10e-12)):
        r = one_seed(c, 1, lock, fstep, folder="steps_" + tag)
        e("steps_lock_%s_ps" % tag, lock["maxstep"] * 1e12)
        e("steps_flags_%s_ps" % tag, fstep * 1e12)
        e("steps_spo_ps_%s" % tag, r["spo"] * 1e12)
        e("steps_icp_ua_%s" % tag, r["icp"] * 1e6)
        e("steps_spur_dbc_%s" % tag, r["spur"])
        e("steps_residual_fc_%s" % tag, r["q1"] * 1e15)
        e("steps_flag_errors_%s" % tag, r["errors"], "%d")
        e("steps_flag_checks_%s" % tag, r["checks"], "%d")
    spice.emit_cpu()


def main():
    from concurrent.futures import ThreadPoolExecutor
    if WORKERS < 1:
        raise ValueError("MULVANE_WORKERS must be at least 1")
    c = spice.corner()
    if os.environ.get("MULVANE_STEPS") == "1":
        steps_proof(c)
        return
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(one_seed, c, s) for s in SEEDS]
        job0 = pool.submit(nominal, c)
        res = [j.result() for j in jobs]
        icp0 = job0.result()
    spos = [r["spo"] for r in res]
    e = spice.emit
    e("spo_worst_ps", max(spos, key=abs) * 1e12)
    e("spo_min_ps", min(spos) * 1e12)
    e("spo_max_ps", max(spos) * 1e12)
    e("spur_worst_dbc", max(r["spur"] for r in res))
    e("ripple_max_uv", max(r["amp"] for r in res) * 1e6)
    e("residual_max_fc", max(abs(r["q1"]) for r in res) * 1e15)
    e("flag_errors", sum(r["errors"] for r in res), "%d")
    e("flag_checks", sum(r["checks"] for r in res), "%d")
    e("icp_nominal_ua", icp0 * 1e6)
    e("icp_min_ua", min(r["icp"] for r in res) * 1e6)
    e("icp_max_ua", max(r["icp"] for r in res) * 1e6)
    e("icp_spread_pct", spread_pct([r["icp"] for r in res], icp0))
    e("seeds", len(res), "%d")
    spice.emit_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, vco.BenchError, ValueError, OSError) as e:
        print("match bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
