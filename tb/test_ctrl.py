"""Self-checking cocotb bench of the control logic, closed around the plant (Icarus).

One test a function. Cold start and relock end on the plant's measured phase error staying
within 20 ps for 256 reference periods, never on the locked flag. Times are counted from the
release of rst_n; "e0" is the sequencer's edge 0 (the first ref edge after the reset
synchroniser lets go).
"""
import json
import os

import cocotb

from tb.harness import (STAY_CYCLES, TREF_PS, Loop, load_params, make_plant, search_rule,
                        window_counts)

COLD_LIMIT = 1250          # 5 us: the cold-start row (specification, binding rows)
RELOCK_LIMIT_NS = 300      # the relock row
NSEL = {12: 0, 14: 1, 16: 2}
KICK_V = 0.08              # control-voltage kick for the loss-of-lock cases (about 0.8 GHz)


def record(name, **figures):
    """Figures of a case, appended to $MULVANE_FIGURES (JSON lines) when it is set."""
    path = os.environ.get("MULVANE_FIGURES")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps(dict(case=name, **figures)) + "\n")


def trace(loop, marks=None):
    """The period log of a case, written to $MULVANE_TRACE (JSON) when it is set (plots);
    MARKS: {name: edge index} of the case's events (standby write, wake), as times in ps."""
    path = os.environ.get("MULVANE_TRACE")
    if path:
        keep = ("k", "t_ps", "band", "reg_en", "ring_en", "div_run", "pfd_rstb", "cp_en",
                "preset", "locked", "parked", "buf_en", "err", "vctrl")
        with open(path, "w") as f:
            json.dump({"t_release_ps": loop.t_release_ps,
                       "marks_ps": {n: loop.log[k]["t_ps"] for n, k in (marks or {}).items()},
                       "log": [{k: r[k] for k in keep} for r in loop.log]}, f)


def params_for(corner):
    path = os.environ.get("MULVANE_PARAMS")
    return load_params(corner=corner, path=path or None)


async def cold_start(dut, corner, n, params=None, judge=True, seed=1):
    """Reset release, N set during the preset wait, search, closed-loop trial, lock.
    judge=False (the model bench's figures): no assertion; t_us is None if it never settles."""
    params = params if params is not None else params_for(corner)
    loop = Loop(dut, make_plant(params, seed=seed))
    await loop.start()
    if n != 16:
        await loop.run(2)                            # the reset synchroniser lets go
        await loop.write(0, 0x01 | NSEL[n] << 4)     # enable, nsel: taken during the preset
    s = await loop.run_until_settled(0, (COLD_LIMIT if judge else 4 * COLD_LIMIT) + STAY_CYCLES)
    if not judge:
        t_us = None if s is None else (loop.log[s]["t_ps"] - loop.t_release_ps) * 1e-6
        return loop, s, t_us
    st = loop.status()
    nsel = loop.first("div_run", 1)
    assert nsel is not None and loop.log[nsel]["nsel"] == NSEL[n], \
        "N=%d: nsel %r when the dividers start (expected %d)" % (
            n, nsel if nsel is None else loop.log[nsel]["nsel"], NSEL[n])
    assert st["ring_dead"] == 0 and st["cal_fail"] == 0, \
        "%s N=%d: ring_dead=%d cal_fail=%d after %d periods" % (
            corner, n, st["ring_dead"], st["cal_fail"], len(loop.log))
    assert s is not None, \
        "%s N=%d: phase error not within 20 ps for %d periods by %.2f us (worst of the last " \
        "64 periods %.1f ps, band %d)" % (
            corner, n, STAY_CYCLES, len(loop.log) * TREF_PS * 1e-6,
            loop.worst_err_ps(len(loop.log) - 64), loop.log[-1]["band"])
    t_us = (loop.log[s]["t_ps"] - loop.t_release_ps) * 1e-6
    assert t_us <= COLD_LIMIT * TREF_PS * 1e-6, \
        "%s N=%d: settled at %.3f us, beyond 5 us" % (corner, n, t_us)
    assert loop.comparisons(s) >= 0.9 * (len(loop.log) - s), \
        "%s N=%d: only %d comparisons in the last %d periods" % (
            corner, n, loop.comparisons(s), len(loop.log) - s)
    dut._log.info("%s N=%d: within 20 ps from %.3f us, band %d, locked=%d", corner, n, t_us,
                  loop.log[-1]["band"], st["locked"])
    return loop, s, t_us


def check_cold_timing(loop):
    """The cold-start edges of common timing: reg_en/preset at e0, ring at e0+256, dividers
    at e0+260, loop closed at the search's end (three trials of 70 periods, or four when the
    third was band 1 at or above 64), cp_en two edges after pfd_rstb. Returns the counts of
    the windows the search made and the pick."""
    e0 = loop.first("reg_en", 1)
    assert e0 is not None and loop.log[e0]["preset"] == 1 and loop.log[e0]["band"] == 4, \
        "reg_en, preset and band 4 not together at e0 = %r" % e0
    ring = loop.first("ring_en", 1)
    div = loop.first("div_run", 1)
    assert ring - e0 == 256 and div - e0 == 260, \
        "ring_en at e0+%d, div_run at e0+%d (expected 256, 260)" % (ring - e0, div - e0)
    rstb = loop.first("pfd_rstb", 1)
    cp = loop.first("cp_en", 1)
    during = loop.log[div:rstb]
    assert all(r["preset"] == 1 and r["cp_en"] == 0 and r["pfd_rstb"] == 0 for r in during), \
        "preset, cp_en or pfd_rstb moved during the search"
    bands = [r["band"] for r in during]
    trials = [bands[0]] + [b for a, b in zip(bands, bands[1:]) if a != b]
    assert len(trials) in (3, 4) and trials[0] == 4 and abs(trials[1] - 4) == 2 and \
        abs(trials[2] - trials[1]) == 1 and (len(trials) == 3 or trials == [4, 2, 1, 0]), \
        "search trials %r are not 4, 4+-2, +-1 (and 0 after 4, 2, 1)" % trials
    assert rstb - div == 70 * len(trials) and cp - rstb == 2, \
        "pfd_rstb at div_run+%d (%d trials of 70: %d), cp_en at pfd_rstb+%d (2)" % (
            rstb - div, len(trials), 70 * len(trials), cp - rstb)
    # the rule on the fb edges the plant gave in each window (fb edges between b+4 and b+68)
    counts = window_counts(loop.log, div)
    want, pick = search_rule(counts)
    counts = counts[:len(want)]
    assert trials == want and loop.log[rstb]["band"] == pick, \
        "counts %r: trials %r and pick %d expected, the logic made %r and %d" % (
            counts, want, pick, trials, loop.log[rstb]["band"])
    return counts, pick


async def case_cold(dut, corner, n):
    loop, s, t_us = await cold_start(dut, corner, n)
    counts, pick = check_cold_timing(loop)
    from model.mulvane import band_search_pick
    helper = band_search_pick(loop.plant.f_of_band, n)
    dut._log.info("%s N=%d: search counts %r, pick %d, final band %d; the model's "
                  "band_search_pick at vmid: %r", corner, n, counts, pick, loop.log[-1]["band"],
                  helper)
    record("coldstart", corner=corner, n=n, coldstart_us=t_us, band=loop.log[-1]["band"])
    trace(loop)


@cocotb.test()
async def coldstart_n12_slow(dut):
    await case_cold(dut, "slow", 12)


@cocotb.test()
async def coldstart_n12_tt(dut):
    await case_cold(dut, "tt", 12)


@cocotb.test()
async def coldstart_n12_fast(dut):
    await case_cold(dut, "fast", 12)


@cocotb.test()
async def coldstart_n14_slow(dut):
    await case_cold(dut, "slow", 14)


@cocotb.test()
async def coldstart_n14_tt(dut):
    await case_cold(dut, "tt", 14)


@cocotb.test()
async def coldstart_n14_fast(dut):
    await case_cold(dut, "fast", 14)


@cocotb.test()
async def coldstart_n16_slow(dut):
    await case_cold(dut, "slow", 16)


@cocotb.test()
async def coldstart_n16_tt(dut):
    await case_cold(dut, "tt", 16)


@cocotb.test()
async def coldstart_n16_fast(dut):
    await case_cold(dut, "fast", 16)


async def case_band0(dut, which, n, want_pick):
    """Cold start at N on a planted set (tb/plant_sets.py: the tt set's ring scaled) whose
    bands 4, 2 and 1 all count 64 or more at vmid: the fourth trial, band 0, and the pick
    WANT_PICK, as the logic made them, as the rule gives them on the plant's fb edges, and as
    the model's band_search_pick gives them on the plant's frequencies (its floor counts: the
    logic's are equal or one higher)."""
    from model.mulvane import band_search_pick
    import tb.plant_sets as ps
    params = getattr(ps, which)(params_for("tt"), n)
    loop, s, t_us = await cold_start(dut, "tt " + which, n, params=params)
    counts, pick = check_cold_timing(loop)
    m_pick, m_trials = band_search_pick(loop.plant.f_of_band, n)
    assert [b for b, _ in m_trials] == [4, 2, 1, 0] and m_pick == pick == want_pick, \
        "%s N=%d: the logic's pick %d, the model's %d on trials %r (expected four trials, " \
        "pick %d)" % (which, n, pick, m_pick, m_trials, want_pick)
    assert all(c - mc in (0, 1) for c, (_, mc) in zip(counts, m_trials)), \
        "%s N=%d: window counts %r against the model's floor counts %r" % (
            which, n, counts, m_trials)
    dut._log.info("%s N=%d: search counts %r, pick %d, final band %d; the model's %r", which,
                  n, counts, pick, loop.log[-1]["band"], m_trials)
    record("coldstart", corner="tt " + which, n=n, coldstart_us=t_us, band=loop.log[-1]["band"])


@cocotb.test()
async def coldstart_n12_band0_fast(dut):
    """Band 0 counts 64 or more at vmid as well: four trials, pick band 0."""
    await case_band0(dut, "band0_fast", 12, 0)


@cocotb.test()
async def coldstart_n12_band0_slow(dut):
    """Band 0 counts below 64 at vmid, band 1 64 or more: four trials, pick band 1."""
    await case_band0(dut, "band0_slow", 12, 1)


async def standby_relock(dut, corner, standby_cycles=2500, params=None, judge=True, seed=1,
                         n=16):
    """Lock at N, 10 us of standby with codes held, the wake sequence, relock on phase error.
    judge=False: relock_ns is None if the loop never settles (cold start or relock)."""
    loop, s, _ = await cold_start(dut, corner, n, params=params, judge=judge, seed=seed)
    if s is None:
        return loop, None, None
    band = loop.log[-1]["band"]
    await loop.write(0, 0x03 | NSEL[n] << 4)         # enable, standby, nsel held
    sb = len(loop.log)                               # the edge the write is taken
    await loop.run(8)
    cp = loop.first("cp_en", 0, sb)
    div = loop.first("div_run", 0, sb)
    ring = loop.first("ring_en", 0, sb)
    reg = loop.first("reg_en", 0, sb)
    st = sb + 1                                      # the sequencer sees the bit: edge s
    assert (cp, div, ring, reg) == (st, st + 1, st + 2, st + 3), \
        "standby edges cp_en %d, div_run %d, ring_en %d, reg_en %d (expected s = %d, +1, +2, +3)" \
        % (cp - st, div - st, ring - st, reg - st, st)
    r = loop.log[-1]
    assert r["parked"] == 1 and r["band"] == band and r["preset"] == 0 and \
        r["pfd_rstb"] == 0 and r["buf_en"] == 0, "parked state wrong: %r" % r
    v0 = r["vctrl"]
    await loop.run(standby_cycles)
    droop_mv = (v0 - loop.log[-1]["vctrl"]) * 1e3
    await loop.write(0, 0x01 | NSEL[n] << 4)         # standby cleared, nsel held
    w = len(loop.log) + 1                            # the sequencer sees it: edge w
    await loop.run(20)
    e = {name: loop.first(name, 1, w) for name in ("reg_en", "ring_en", "buf_en", "div_run",
                                                   "pfd_rstb", "cp_en")}
    got = tuple(e[n] - w for n in ("reg_en", "ring_en", "buf_en", "div_run", "pfd_rstb",
                                   "cp_en"))
    assert got == (0, 8, 8, 12, 12, 14), \
        "wake edges reg_en, ring_en, buf_en, div_run, pfd_rstb, cp_en at w+%r " \
        "(expected 0, 8, 8, 12, 12, 14)" % (got,)
    assert loop.log[-1]["band"] == band, "band moved over standby"
    s2 = await loop.run_until_settled(w, 4000)
    if s2 is None and not judge:
        return loop, None, droop_mv
    assert s2 is not None, "no relock to 20 ps after the wake (worst of the last 64: %.1f ps)" \
        % loop.worst_err_ps(len(loop.log) - 64)
    relock_ns = (loop.log[s2]["t_ps"] - loop.log[w]["t_ps"]) * 1e-3
    trace(loop, {"standby": sb, "wake": w, "relocked": s2})
    dut._log.info("%s: droop %.3f mV over %d periods, relock %.1f ns", corner, droop_mv,
                  standby_cycles, relock_ns)
    return loop, relock_ns, droop_mv


@cocotb.test()
async def standby_and_relock(dut):
    loop, relock_ns, droop_mv = await standby_relock(dut, "tt")
    record("relock", corner="tt", relock_ns=relock_ns, droop_mv=droop_mv)
    assert relock_ns <= RELOCK_LIMIT_NS, "relock took %.1f ns (row 300 ns)" % relock_ns


async def loss_of_lock(dut, dv, want):
    loop, s, _ = await cold_start(dut, "tt", 16)
    await loop.run(64, until=lambda r: r["locked"] == 1)
    assert loop.status()["locked"] == 1, "not locked before the disturbance"
    kick = getattr(loop.plant, "kick_vctrl", None)
    assert kick is not None, "the plant offers no kick_vctrl(dv) (control-voltage disturbance)"
    kick(dv)
    k0 = len(loop.log)
    await loop.run(64, until=lambda r: r["lol"] == 1)
    lost = loop.first("lol", 1, k0)
    flags = loop.log[k0:]
    n_up = sum(r["lup"] for r in flags)
    n_dn = sum(r["ldn"] for r in flags)
    assert lost is not None, "kick %+.0f mV: no loss of lock in 64 periods (lup %d, ldn %d)" % (
        dv * 1e3, n_up, n_dn)
    r = loop.log[lost]
    assert r["locked"] == 0 and r["cp_en"] == 0 and r["preset"] == 1, \
        "after the loss: locked %d cp_en %d preset %d (expected 0 0 1)" % (
            r["locked"], r["cp_en"], r["preset"])
    seen = n_up if want == "lup" else n_dn
    other = n_dn if want == "lup" else n_up
    assert seen >= 4 and seen > other, \
        "kick %+.0f mV: %s %d times, the other flag %d (expected mostly %s)" % (
            dv * 1e3, want, seen, other, want)
    # and it relocks: preset, closed-loop trial, phase error within 20 ps again
    s2 = await loop.run_until_settled(lost, 1500)
    assert s2 is not None, "no relock after the loss (worst of the last 64: %.1f ps)" % \
        loop.worst_err_ps(len(loop.log) - 64)
    dut._log.info("kick %+.0f mV: lol %d periods after, %s %d, relocked %d periods after",
                  dv * 1e3, lost - k0, want, seen, s2 - k0)


@cocotb.test()
async def loss_of_lock_fb_lagging(dut):
    await loss_of_lock(dut, -KICK_V, "lup")       # slower ring: fb late, lup


@cocotb.test()
async def loss_of_lock_fb_leading(dut):
    await loss_of_lock(dut, +KICK_V, "ldn")       # faster ring: fb early, ldn


@cocotb.test()
async def search_unreachable(dut):
    """Every band too slow for N = 16: cal_fail within a bounded time, no hang."""
    from tb.plant_sets import too_slow
    params = too_slow(params_for("slow"))
    loop = Loop(dut, make_plant(params, seed=1))
    await loop.start()
    await loop.run(2000, until=lambda r: r["cal_fail"] == 1)
    k = loop.first("cal_fail", 1)
    assert k is not None, "cal_fail not set in 2000 periods (band %d)" % loop.log[-1]["band"]
    await loop.run(300)
    r = loop.log[-1]
    assert r["band"] == 7 and r["cp_en"] == 0 and r["preset"] == 1 and r["locked"] == 0, \
        "after cal_fail: band %d cp_en %d preset %d locked %d (expected 7 0 1 0)" % (
            r["band"], r["cp_en"], r["preset"], r["locked"])
    assert all(x["cal_fail"] == 1 for x in loop.log[k:]), "cal_fail did not hold"
    dut._log.info("cal_fail at period %d (%.2f us)", k, k * TREF_PS * 1e-6)
    assert k <= 1500, "cal_fail took %d periods (bound 1500)" % k


@cocotb.test()
async def ring_never_starts(dut):
    """The ring never starts (its stop level above the supply), so the plant never gives fb:
    hold and release once, then ring_dead; no hang."""
    from tb.plant_sets import dead_ring
    loop = Loop(dut, make_plant(dead_ring(params_for("slow")), seed=1))
    await loop.start()
    await loop.run(1000, until=lambda r: r["ring_dead"] == 1)
    k = loop.first("ring_dead", 1)
    assert k is not None, "ring_dead not set in 1000 periods"
    e0 = loop.first("reg_en", 1)
    d1 = e0 + 260 + 70                         # the first empty window's decision
    rings = [r["ring_en"] for r in loop.log]
    assert rings[d1] == 0 and rings[d1 + 3] == 0 and rings[d1 + 4] == 1, \
        "ring not held 4 periods from e0+%d: %r" % (d1 - e0, rings[d1 - 1:d1 + 6])
    assert loop.log[d1 + 7]["div_run"] == 0 and loop.log[d1 + 8]["div_run"] == 1, \
        "div_run not released 4 periods after the ring"
    assert k == d1 + 8 + 70, "ring_dead at e0+%d (expected e0+%d)" % (k - e0, d1 + 78 - e0)
    await loop.run(200)
    r = loop.log[-1]
    assert r["ring_dead"] == 1 and r["ring_en"] == 0 and r["div_run"] == 0 and \
        r["cal_fail"] == 0, "after ring_dead: %r" % r


@cocotb.test()
async def wake_flags_ignored(dut):
    """After a wake, flags never lead to a loss before the first lock; with the flag stuck,
    the time-out of 1024 periods reports the loss."""
    loop, s, _ = await cold_start(dut, "tt", 16)
    await loop.write(0, 0x23)
    await loop.run(40)
    await loop.write(0, 0x21)
    w = len(loop.log) + 1
    loop.flag_filter = lambda k, up, dn: (1, dn)      # lup stuck high from the wake on
    await loop.run(1100, until=lambda r: r["lol"] == 1)
    k = loop.first("lol", 1, w)
    assert k is not None, "no loss of lock 1100 periods after the wake with lup stuck"
    assert k - w == 14 + 1024, "loss reported at w+%d (expected w+%d: cp_en at w+14, then " \
        "1024 periods)" % (k - w, 14 + 1024)
    assert loop.first("locked", 1, w) is None, "declared lock with lup stuck"


@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, nsel clamp, status clear, band override, open loop."""
    loop = Loop(dut, make_plant(params_for("tt"), seed=1))
    await loop.start()
    await loop.run(2)                                # the reset synchroniser lets go
    got = [await loop.read(a) for a in range(4)]
    assert got[0] == 0x21 and got[1] == 0x04 and got[3] == 0x00, \
        "reset values CTRL %#04x BAND %#04x KVCO %#04x (expected 0x21 0x04 0x00)" % (
            got[0], got[1], got[3])
    await loop.write(1, 0xfb)
    v = await loop.read(1)
    assert v == 0x03, "BAND reads %#04x after writing 0xfb (expected 0x03)" % v
    await loop.write(0, 0x30)                        # enable 0, nsel 3 -> stored as 2
    v = await loop.read(0)
    assert v == 0x20, "CTRL reads %#04x after writing 0x30 (expected 0x20)" % v
    r = loop.log[-1]
    assert all(r[n] == 0 for n in ("reg_en", "ring_en", "buf_en", "cp_en", "preset",
                                   "div_run", "pfd_rstb")), "enable = 0 left outputs on: %r" % r
    await loop.write(0, 0x0d)                        # enable, band override, open loop, N=12
    e0 = len(loop.log)
    await loop.run(400)
    r = loop.log[-1]
    assert r["nsel"] == 0, "nsel output %d (expected 0)" % r["nsel"]
    div = loop.first("div_run", 1, e0)
    assert div is not None and loop.log[div]["band"] == 3, "band override not taken"
    assert r["band"] == 3 and r["preset"] == 1 and r["cp_en"] == 0 and r["pfd_rstb"] == 0 \
        and r["div_run"] == 1, "open loop after the override trial: %r" % r
    st = await loop.read(2)
    kv = await loop.read(3)
    f3 = loop.log[div + 20]["f_ring"]
    expect = 64 * f3 / (12 * 250e6)
    assert st >> 5 == 3 and st & 0x1f == 0, "STATUS %#04x (expected band 3, no flags)" % st
    assert abs(kv - expect) <= 2, "KVCO %d, expected about %.1f (ring %.3f GHz, N = 12)" % (
        kv, expect, f3 * 1e-9)


@cocotb.test()
async def band_override_never_stepped(dut):
    """Band override on a plant whose every band is too slow: one window at the override band,
    the closed-loop trial rails (lup) but never steps the band or sets cal_fail; the loop
    stays closed (TRACK)."""
    from tb.plant_sets import too_slow
    loop = Loop(dut, make_plant(too_slow(params_for("slow")), seed=1))
    await loop.start()
    await loop.run(2)
    await loop.write(1, 0x03)
    await loop.write(0, 0x24)                        # enable 0, band override
    await loop.write(0, 0x25)                        # enable: cold start on band 3
    e0 = len(loop.log) + 1
    await loop.run(1000)
    tail = loop.log[e0 + 262:]
    bands = sorted(set(r["band"] for r in tail))
    r = loop.log[-1]
    assert bands == [3], "bands %r after the dividers started (expected [3] only)" % bands
    assert r["cal_fail"] == 0 and r["cp_en"] == 1 and r["preset"] == 0 and r["locked"] == 0, \
        "override, railing: cal_fail %d cp_en %d preset %d locked %d (expected 0 1 0 0)" % (
            r["cal_fail"], r["cp_en"], r["preset"], r["locked"])
    n_up = sum(x["lup"] for x in loop.log[-64:])
    assert n_up >= 32, "the loop was expected to rail slow (lup %d of the last 64)" % n_up


async def directed_search(dut, counts):
    """The search on a source of exact counts per band: (bands tried, pick, KVCO) as the logic
    made them. Checked here against the model's band_search_pick on frequencies that give
    those counts (its floor of 64 f / (N f_ref) is the count), and the search's length
    against 70 periods a trial."""
    from model.mulvane import band_search_pick
    from tb.harness import CountingPlant
    loop = Loop(dut, CountingPlant(counts))
    await loop.start()
    await loop.run(800, until=lambda r: r["pfd_rstb"] == 1)
    div = loop.first("div_run", 1)
    rstb = loop.first("pfd_rstb", 1)
    assert div is not None and rstb is not None, "the search did not end in 800 periods"
    bands = [r["band"] for r in loop.log[div:rstb]]
    tried = [bands[0]] + [b for a, b in zip(bands, bands[1:]) if a != b]
    pick = loop.log[rstb]["band"]
    m_pick, m_trials = band_search_pick(lambda b: (counts[b] + 0.5) * 16 * 250e6 / 64, 16)
    assert m_trials == [(b, counts[b]) for b in tried] and m_pick == pick, \
        "counts %r: the logic tried %r and picked %d, the model %r and %d" % (
            counts, tried, pick, m_trials, m_pick)
    assert rstb - div == 70 * len(tried), \
        "search of %d trials ended at div_run+%d (expected %d)" % (
            len(tried), rstb - div, 70 * len(tried))
    kv = await loop.read(3)
    return tried, pick, kv


@cocotb.test()
async def search_picks_slowest_at_target(dut):
    """Counts 63 (band 4), 70 (band 6), 62 (band 5): band 6 is the only tried band at or above
    64, so it is the pick, though band 4's count is nearer (it would lock above the search's
    level, on the flat top of its curve). The last count reads back in KVCO."""
    counts = [40, 45, 50, 55, 63, 62, 70, 80]
    tried, pick, kv = await directed_search(dut, counts)
    assert tried == [4, 6, 5] and pick == 6 and kv == 62, \
        "tried %r, pick %d, KVCO %d (expected [4, 6, 5], 6, 62)" % (tried, pick, kv)


@cocotb.test()
async def search_count_64_goes_lower(dut):
    """Count 64 at band 4 is on target and goes lower (count >= 64); 60 at band 2 goes up to 3,
    whose 62 is still below: band 4 is the only tried band at or above 64, and the pick."""
    counts = [40, 50, 60, 62, 64, 70, 75, 80]
    tried, pick, kv = await directed_search(dut, counts)
    assert tried == [4, 2, 3] and pick == 4 and kv == 62, \
        "tried %r, pick %d, KVCO %d (expected [4, 2, 3], 4, 62)" % (tried, pick, kv)


@cocotb.test()
async def search_band0_fast(dut):
    """Counts 72 (band 4), 68 (band 2), 66 (band 1): all three at or above 64, so a fourth
    trial at band 0, whose 65 is at or above 64 too: the pick is band 0, the slowest tried band
    at or above the target. KVCO 65, the fourth trial's count."""
    counts = [65, 66, 68, 70, 72, 75, 78, 80]
    tried, pick, kv = await directed_search(dut, counts)
    assert tried == [4, 2, 1, 0] and pick == 0 and kv == 65, \
        "tried %r, pick %d, KVCO %d (expected [4, 2, 1, 0], 0, 65)" % (tried, pick, kv)


@cocotb.test()
async def search_band0_slow(dut):
    """Counts 72, 68, 66 at bands 4, 2, 1, then 63 at band 0: below 64, so the pick is band 1,
    the slowest tried band at or above 64, though band 0's 63 is nearer. KVCO 63."""
    counts = [63, 66, 68, 70, 72, 75, 78, 80]
    tried, pick, kv = await directed_search(dut, counts)
    assert tried == [4, 2, 1, 0] and pick == 1 and kv == 63, \
        "tried %r, pick %d, KVCO %d (expected [4, 2, 1, 0], 1, 63)" % (tried, pick, kv)


@cocotb.test()
async def search_band1_slow_three_trials(dut):
    """Counts 72 and 68 at bands 4 and 2, then 63 at band 1: the third trial below 64, so the
    search ends after three trials (band 0 is not tried) and picks band 2. KVCO 63."""
    counts = [60, 63, 68, 70, 72, 75, 78, 80]
    tried, pick, kv = await directed_search(dut, counts)
    assert tried == [4, 2, 1] and pick == 2 and kv == 63, \
        "tried %r, pick %d, KVCO %d (expected [4, 2, 1], 2, 63)" % (tried, pick, kv)


@cocotb.test()
async def relock_over_ring_period(dut):
    """Relock at tt with the ring's start delay moved over one ring period (250 ps at 4 GHz,
    eight steps): the release phase the logic's held wake fixes, taken as unknown. Each
    within 300 ns of the wake (second review, case 2)."""
    base = params_for("tt")
    t0 = base["ring_start_s"]
    worst = []
    for j in range(8):
        params = dict(base, ring_start_s=t0 + j * 250e-12 / 8)
        loop, relock_ns, droop_mv = await standby_relock(dut, "tt", params=params)
        worst.append(relock_ns)
        dut._log.info("ring start %+.1f ps: relock %.1f ns", j * 250 / 8, relock_ns)
    record("relock_phases", corner="tt", relock_ns=worst)
    assert max(worst) <= RELOCK_LIMIT_NS, \
        "relock over a ring period of start delays: worst %.1f ns (row 300 ns); all %r" % (
            max(worst), worst)
