"""The loop around the logic: the RTL in Icarus, the plant in Python, stepped on ref edges.

Each reference period the harness reads the logic's outputs just after ref edge k (1 ps after
it, when the flip-flops have changed), calls Plant.cycle(ctl), drives the late flags lup/ldn at
once (the logic's first synchroniser flip-flop samples them at edge k+1) and schedules the fb
rising edges at the returned times, to the picosecond (fb high for 500 ps: the fastest fb,
420 MHz at N = 12, has a 2.4 ns period). Every period is logged with the plant's phase error.
"""
import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

TREF_PS = 4000
FB_HIGH_PS = 500
PHASE_TOL_S = 20e-12      # cold start and relock end on |phase error| <= 20 ps ...
STAY_CYCLES = 256         # ... staying so for 256 reference periods (1.024 us)
OUTPUTS = ("band", "nsel", "reg_en", "ring_en", "buf_en", "cp_en", "preset", "div_run",
           "pfd_rstb")
STATUS = ("locked", "cal_fail", "ring_dead", "parked", "lol")
ROOT = Path(__file__).resolve().parents[1]
_clock_task = None


def load_params(corner=None, path=None):
    """A plant parameter set: tests/cases/plant_<corner>.json, or the JSON file at path."""
    path = Path(path) if path else ROOT / "tests" / "cases" / ("plant_%s.json" % corner)
    with open(path) as f:
        params = json.load(f)
    if not isinstance(params, dict):
        raise ValueError("%s: a parameter set is a JSON object" % path)
    return params


def make_plant(params, seed=0):
    """The model's Plant (model/mulvane.py), which checks the set and fails on a bad one."""
    from model.mulvane import Plant
    return Plant(params, seed=seed)


def in_lock(rec):
    """A period counts toward lock: loop closed (cp_en) and the plant's comparison, if one
    ended in it, within 20 ps."""
    return rec["cp_en"] == 1 and (rec["err"] is None or abs(rec["err"]) <= PHASE_TOL_S)


def settled_index(log, since=0):
    """First period index s >= since from which every period is in_lock to the end of the
    log (the loop has settled and stays); None if the last period is not."""
    s = None
    for rec in log[since:]:
        if not in_lock(rec):
            s = None
        elif s is None:
            s = rec["k"]
    return s


def window_counts(log, first_trial, trials=4):
    """fb edges the plant gave in the first TRIALS search windows (fb between edges b+4 and
    b+68 of a trial starting at edge b; trials start at first_trial, +70, +140, +210). Record k
    holds the fb edges in (edge k, edge k+1]. A window past the search's end (the fourth of a
    three-trial search) counts what the plant gave there; search_rule does not read it."""
    return [sum(r["nfb"] for r in log[b + 4:b + 68]) for b in
            (first_trial + 70 * i for i in range(trials))]


def search_rule(counts, target=64):
    """The search of common timing on the counts of its windows: (bands tried, pick). Band 4,
    then +-2, then +-1 (count < target: up), and a fourth trial, band 0, only when the third
    was band 1 and counted target or more; the pick is the slowest tried band with count >=
    target, else the fastest tried band. COUNTS holds a count for each window the rule reads
    (three, or four on the band-0 path; more are not read); ValueError when one is missing."""
    bands, used = [4], []
    for step in (2, 1, 1, None):
        if len(used) == len(counts):
            raise ValueError("search_rule: %d counts, the search reads a count at band %d"
                             % (len(counts), bands[-1]))
        c = counts[len(used)]
        used.append(c)
        if step is None or (len(used) == 3 and not (bands[-1] == 1 and c >= target)):
            break
        bands.append(bands[-1] + step if c < target else bands[-1] - step)
    fast = [b for b, c in zip(bands, used) if c >= target]
    pick = min(fast) if fast else max(bands)
    return bands, pick


class Loop:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.log = []             # one dict a reference period
        self.writes = []          # register writes waiting for the next period
        self.addr = 0
        self.flag_filter = None   # optional: f(k, lup, ldn) -> (lup, ldn), a stuck flag

    # ---- start ----------------------------------------------------------------------------
    async def start(self):
        d = self.dut
        for name, v in (("rst_n", 0), ("fb", 0), ("lup", 0), ("ldn", 0), ("wr", 0),
                        ("addr", 0), ("wdata", 0)):
            getattr(d, name).value = v
        global _clock_task
        if _clock_task is None or _clock_task.done():     # one clock a test; a second
            _clock_task = Clock(d.clk, TREF_PS, unit="ps").start(start_high=False)
        await Timer(3 * TREF_PS, unit="ps")               # start in a test resets again
        await FallingEdge(d.clk)
        d.rst_n.value = 1            # released mid-period; k = 0 is the next rising edge
        self.t_release_ps = get_sim_time(unit="ps")

    # ---- one reference period -------------------------------------------------------------
    def outputs(self):
        return {n: int(getattr(self.dut, n).value) for n in OUTPUTS}

    def status(self):
        return {n: int(getattr(self.dut, n).value) for n in STATUS}

    async def cycle(self):
        d = self.dut
        await RisingEdge(d.clk)
        await Timer(1, unit="ps")
        t_edge = get_sim_time(unit="ps") - 1
        ctl = self.outputs()
        ctl["icp"] = 4
        res = self.plant.cycle(dict(ctl))
        fbs = list(res["fb"])
        lup, ldn = int(res["lup"]), int(res["ldn"])
        if self.flag_filter is not None:
            lup, ldn = self.flag_filter(len(self.log), lup, ldn)
        d.lup.value = lup
        d.ldn.value = ldn
        if self.writes:
            a, v = self.writes.pop(0)
            d.wr.value, d.addr.value, d.wdata.value = 1, a, v
        else:
            d.wr.value, d.addr.value = 0, self.addr
        now = t_edge + 1
        for t in fbs:
            at = t_edge + int(round(t * 1e12))
            cocotb.start_soon(self._pulse(max(at - now, 1)))
        rec = dict(ctl)
        rec.update(self.status())
        rec.update(k=len(self.log), t_ps=t_edge, nfb=len(fbs), lup=lup, ldn=ldn,
                   err=res.get("phase_err_s"), vctrl=res.get("vctrl"),
                   f_ring=res.get("f_ring"))
        self.log.append(rec)
        return rec

    async def _pulse(self, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.fb.value = 1
        await Timer(FB_HIGH_PS, unit="ps")
        self.dut.fb.value = 0

    async def run(self, n, until=None):
        """Up to n periods; stops after the period where until(record) is true."""
        for _ in range(n):
            rec = await self.cycle()
            if until is not None and until(rec):
                return rec
        return None

    # ---- registers ------------------------------------------------------------------------
    async def write(self, addr, value):
        self.writes.append((addr, value))
        await self.cycle()          # driven after this edge, taken at the next one

    async def read(self, addr):
        self.addr = addr
        await self.cycle()          # addr driven after this edge
        await self.cycle()          # rdata follows addr on this edge
        return int(self.dut.rdata.value)

    # ---- judging ----------------------------------------------------------------------------
    def settled_from(self, since=0):
        return settled_index(self.log, since)

    def comparisons(self, since):
        return sum(1 for r in self.log[since:] if r["err"] is not None)

    def worst_err_ps(self, since):
        e = [abs(r["err"]) for r in self.log[since:] if r["err"] is not None]
        return max(e) * 1e12 if e else float("nan")

    async def run_until_settled(self, since, limit):
        """Run until the phase error has stayed within 20 ps for STAY_CYCLES periods, or
        until `limit` periods after `since`. Returns the settling index (as settled_from)
        or None."""
        s = self.settled_from(since)
        while len(self.log) < since + limit:
            rec = await self.cycle()
            if not in_lock(rec):
                s = None
            elif s is None:
                s = rec["k"]
            if s is not None and len(self.log) - s >= STAY_CYCLES:
                return s
        return None

    def first(self, name, value, since=0):
        for rec in self.log[since:]:
            if rec[name] == value:
                return rec["k"]
        return None


class CountingPlant:
    """A directed source for the search cases: while div_run (and ring_en) are high, fb runs
    at counts[band] edges per 64 reference periods, so a 64-period window sees exactly that
    many edges whatever its phase (the edges sit 0.37 of a period off the grid, never on a ref
    edge, for the counts used here). No detector: the flags stay 0 and no phase error is given."""

    def __init__(self, counts, tref=TREF_PS * 1e-12):
        self.counts = list(counts)
        self.tref = tref
        self.n = 16
        self.t = 0.0
        self.next_fb = None

    def cycle(self, ctl):
        t0, t1 = self.t, self.t + self.tref
        fbs = []
        if ctl["div_run"] and ctl["ring_en"] and ctl["reg_en"]:
            period = 64 * self.tref / self.counts[ctl["band"]]
            if self.next_fb is None:        # 0.37 of a period: no edge on a ref edge
                self.next_fb = t0 + 0.37 * period
            while self.next_fb <= t1:
                fbs.append(self.next_fb - t0)
                self.next_fb += period
        else:
            self.next_fb = None
        self.t = t1
        return {"fb": fbs, "lup": 0, "ldn": 0, "phase_err_s": None, "vctrl": 0.0,
                "f_ring": 0.0, "t": t1}
