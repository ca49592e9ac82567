"""benches/wake.py's measurements (release margin, fb counts, full-swing cycles, the standby
figures' extrapolation to no shunt), its raw-file reader and its control shift, on signals and
files with known answers."""
import numpy as np
import pytest

from benches.wake import (fb_counts, full_swing_end, no_shunt, parse_raw, release_margins,
                          shifted)
from model.measure import MeasureError
from model.spice import SpiceError

T = 250e-12                                   # a 4 GHz divider clock


def clock_edges(t0, n, period=T):
    rise = t0 + period * np.arange(n)
    return rise, rise + period / 2


def test_release_margin_picks_the_nearest_edge_on_either_side():
    rise, fall = clock_edges(0.0, 20)
    # release 40 ps after a rising edge: 40 ps to it, 85 ps to the next falling edge
    assert release_margins(10 * T + 40e-12, rise, fall) == pytest.approx((40e-12, 40e-12))
    # 30 ps before a rising edge: 30 ps to the rise; 95 ps back to the fall before it
    assert release_margins(10 * T - 30e-12, rise, fall) == pytest.approx((30e-12, 30e-12))
    # 100 ps after a rise: 100 ps to it, 25 ps to the fall that follows
    m = release_margins(10 * T + 100e-12, rise, fall)
    assert m == pytest.approx((100e-12, 25e-12))


def test_release_margin_fails_without_edges_around_the_release():
    rise, fall = clock_edges(0.0, 5)
    with pytest.raises(MeasureError):
        release_margins(10 * T, rise, fall)
    with pytest.raises(MeasureError):
        release_margins(2 * T + 1e-12, [], fall)


def divider(rel, n_ratio, extra=0, nfb=4, delay=30e-12):
    """A clock from before the release and the fb edges of a divider that counts N_RATIO
    clock edges (N_RATIO + EXTRA for the first)."""
    rise, _ = clock_edges(-2e-9 + 7e-12, 200)
    after = rise[rise > rel]
    idx = [n_ratio + extra - 1]
    for _ in range(nfb - 1):
        idx.append(idx[-1] + n_ratio)
    return rise, after[idx] + delay


def test_counts_right_divider():
    rise, fb = divider(0.1e-9, 16)
    assert fb_counts(0.1e-9, rise, fb, T) == [16, 16, 16, 16]


def test_counts_an_edge_gained_or_lost_at_the_release():
    rise, fb = divider(0.1e-9, 16, extra=1)
    assert fb_counts(0.1e-9, rise, fb, T) == [17, 16, 16, 16]
    rise, fb = divider(0.1e-9, 16, extra=-1)
    assert fb_counts(0.1e-9, rise, fb, T) == [15, 16, 16, 16]
    rise, fb = divider(0.1e-9, 14)
    assert fb_counts(0.1e-9, rise, fb, T) == [14, 14, 14, 14]


def test_counts_fail_when_fb_is_not_attributable_or_missing():
    rise, fb = divider(0.1e-9, 16, delay=0.9 * T)
    with pytest.raises(MeasureError):
        fb_counts(0.1e-9, rise, fb, T)
    rise, fb = divider(0.1e-9, 16)
    with pytest.raises(MeasureError):
        fb_counts(0.1e-9, rise, fb[:1], T)
    with pytest.raises(MeasureError):
        fb_counts(0.1e-9, rise[rise < fb[-1] - 1e-9], fb, T)


def test_full_swing_cycles_counted_only_at_full_swing():
    t = np.linspace(0, 20e-9, 40001)
    f = 1e9
    # 5 small cycles (0.1 V), then full swing (0.4 V) about 0.2 V
    v = 0.2 + np.where(t < 5e-9, 0.05, 0.2) * np.sin(2 * np.pi * f * t)
    end = full_swing_end(t, v, 0.0, 10, 0.4)
    # rising crossings of 0.2 V at whole ns; the first full-swing cycle runs 5 to 6 ns
    assert end == pytest.approx(15e-9, abs=1e-12)
    assert full_swing_end(t, v, 0.0, 20, 0.4) is None
    # the same cycles at half the level never count
    assert full_swing_end(t, 0.2 + 0.05 * np.sin(2 * np.pi * f * t), 0.0, 1, 0.4) is None


RAW = """Title: * test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	v(a)	voltage
	2	xpll.vctrl	voltage
	3	vdd#branch	current
Values:
 0	1.000e-09
	0.25
	0.40
	-1e-6
 1	1.001e-09
	0.30
	0.41
	-2e-6
"""


def test_raw_reader_takes_the_last_point_node_voltages_only(tmp_path):
    p = tmp_path / "end.raw"
    p.write_text(RAW)
    assert parse_raw(p) == {"a": 0.30, "xpll.vctrl": 0.41}


def test_raw_reader_fails_on_missing_short_or_garbled_files(tmp_path):
    with pytest.raises(SpiceError):
        parse_raw(tmp_path / "none.raw")
    p = tmp_path / "short.raw"
    p.write_text(RAW.rsplit("\t0.41", 1)[0])
    with pytest.raises(SpiceError):
        parse_raw(p)
    p = tmp_path / "bad.raw"
    p.write_text(RAW.replace("\t0.30", "\tnope"))
    with pytest.raises(SpiceError):
        parse_raw(p)
    p = tmp_path / "text.raw"
    p.write_text("nothing here\n")
    with pytest.raises(SpiceError):
        parse_raw(p)


def test_shift_keeps_the_level_at_the_split_and_moves_later_steps():
    steps = {"a": [(1e-9, 1)], "b": [(1e-9, 1), (5e-9, 0)], "c": 1}
    got = shifted(steps, 3e-9)
    assert got["a"] == [(0, 1)]
    assert got["b"][0] == (0, 1) and got["b"][1][1] == 0
    assert got["b"][1][0] == pytest.approx(2e-9)
    assert got["c"] == 1
    assert shifted(steps, 0.5e-9)["a"] == [(0, 0), (pytest.approx(0.5e-9), 1)]


def test_release_margin_to_a_falling_edge_with_the_lists_swapped():
    # the synchroniser's race: the release at the pin against the falling edges
    rise, fall = clock_edges(0.0, 20)
    m = release_margins(10 * T + 100e-12, fall, rise)
    assert m == pytest.approx((25e-12, 25e-12))
    m = release_margins(10 * T + 20e-12, fall, rise)
    assert m == pytest.approx((105e-12, 20e-12))


def test_no_shunt_intercept_of_a_line():
    g = [1e-10, 2e-10, 3e-10]
    y = [6e-9 + 40 * x for x in g]                # 6 nA with no shunt, 4 nA per 100 pA/V
    b, misfit = no_shunt(g, y)
    assert b == pytest.approx(6e-9, rel=1e-9)
    assert misfit == pytest.approx(0.0, abs=1e-9)
    # the points in another order give the same line
    b2, _ = no_shunt(g[::-1], y[::-1])
    assert b2 == pytest.approx(6e-9, rel=1e-9)
    # negative figures (vctrl leakage of the other sign) too
    b3, _ = no_shunt(g, [-v for v in y])
    assert b3 == pytest.approx(-6e-9, rel=1e-9)


def test_no_shunt_misfit_of_a_bent_set():
    g = [1e-10, 2e-10, 3e-10]
    y = [10e-9, 14e-9, 22e-9]                      # not a line: the misfit shows it
    b, misfit = no_shunt(g, y)
    # least-squares line: slope 6e-9 per 1e-10, intercept 3.333e-9; worst misfit 1.333e-9
    assert b == pytest.approx(3.3333e-9, rel=1e-3)
    assert misfit == pytest.approx(1.3333e-9 / 22e-9, rel=1e-3)


def test_no_shunt_needs_three_distinct_points():
    with pytest.raises(MeasureError):
        no_shunt([1e-10, 2e-10], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        no_shunt([1e-10, 1e-10, 2e-10], [1e-9, 1e-9, 2e-9])


def test_worker_count_from_the_environment(monkeypatch):
    from benches import wake
    from benches.vco import BenchError
    monkeypatch.delenv("MULVANE_WAKE_WORKERS", raising=False)
    assert wake.worker_count() == wake.WORKERS
    monkeypatch.setenv("MULVANE_WAKE_WORKERS", "1")
    assert wake.worker_count() == 1
    for bad in ("0", "-2", "two"):
        monkeypatch.setenv("MULVANE_WAKE_WORKERS", bad)
        with pytest.raises(BenchError):
            wake.worker_count()


def corner_stub(tmp_path):
    return {"corner": "tt", "header": str(tmp_path / "h.spice"),
            "netlist": str(tmp_path / "n.spice")}


def test_latch_held_deck_stores_the_end_state_only(tmp_path):
    from benches import wake
    text = wake.latch_held_deck(corner_stub(tmp_path), 3, "", 50e-12)
    lines = text.splitlines()
    tran = [l for l in lines if l.startswith("tran ")]
    # the wake alone, to LATCH_WAKE; its last 0.1 ns kept
    assert tran == ["tran 5e-12 %g %g 5e-11 uic" % (wake.LATCH_WAKE, wake.LATCH_WAKE - wake.KEEP)]
    assert ".option method=gear reltol=1e-4" in lines
    assert lines.index("write end.raw") > lines.index(tran[0])
    whole = wake.latch_held_deck(corner_stub(tmp_path), 3, "", 50e-12, t_end=wake.LATCH_SPLIT)
    assert ("tran 5e-12 %g %g 5e-11 uic" % (wake.LATCH_SPLIT, wake.LATCH_KEEP)
            in whole.splitlines())


def test_latch_tail_deck_starts_from_the_wake_and_keeps_vring(tmp_path):
    from benches import wake
    state = {"vring": 0.39, "p0": 0.0, "vdd": 0.7, "vcs": 0.4, "en_src": 0.7}
    text = wake.latch_tail_deck(corner_stub(tmp_path), 0, "", state, wake.LATCH_TAIL_STEP)
    lines = text.splitlines()
    assert [l for l in lines if l.startswith(".ic ")] == [".ic v(p0)=0.000000 v(vring)=0.390000"]
    tran = [l for l in lines if l.startswith("tran ")]
    assert tran == ["tran 5e-12 %g %g %g" % (wake.LATCH_SPLIT - wake.LATCH_WAKE,
                                             wake.LATCH_KEEP - wake.LATCH_WAKE,
                                             wake.LATCH_TAIL_STEP)]
    assert " uic" not in tran[0]
    assert ".option method=gear reltol=1e-4" in lines
    assert lines.index("write end.raw") > lines.index("wrdata wave.dat v(vring)")
    # the ring stays held, en is high
    assert not any(l.startswith("Vring_en_src") and "PWL" in l for l in lines)
    assert wake.LATCH_WAKE < wake.LATCH_KEEP < wake.LATCH_SPLIT < wake.T_RING


def test_latch_from_deck_starts_from_the_state_and_hands_it_on(tmp_path):
    from benches import wake
    state = {"vring": 0.4, "p0": 0.0, "vdd": 0.7, "vcs": 0.4, "en_src": 0.7}
    probes = ("p0", "n0", "vring", "ring_en")
    text = wake.latch_from_deck(corner_stub(tmp_path), 0, "", state, 5.5e-9,
                                [(0, 0), (0.5e-9, 1)], probes, hand_on=True)
    lines = text.splitlines()
    ic = [l for l in lines if l.startswith(".ic ")]
    # sources' nodes are not held
    assert ic == [".ic v(p0)=0.000000 v(vring)=0.400000"]
    assert "tran 5.5e-09 5.5e-09 0 5e-12" in lines
    assert "linearize" in lines and "write end.raw" in lines
    plain = wake.latch_from_deck(corner_stub(tmp_path), 0, "", state, 3e-9, 1, probes)
    assert "tran 5e-12 3e-09 0 5e-12" in plain.splitlines()
    assert "write end.raw" not in plain


def fake_runs(monkeypatch, probes):
    """spice.run stood in for: each deck's text kept, end.raw and wave.dat written."""
    from benches import wake
    decks = []
    raw = ("Title: x\nPlotname: t\nFlags: real\nNo. Variables: 4\nNo. Points: 1\n"
           "Variables:\n\t0\ttime\ttime\n\t1\txpll.vctrl\tvoltage\n\t2\txpll.vring\tvoltage\n"
           "\t3\txpll.p0\tvoltage\nValues:\n 0\t1e-09\n\t0.40\n\t0.41\n\t0.0\n")

    def run(text, folder, name, *args, **kwargs):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "end.raw").write_text(raw)
        tstop = float([l for l in text.splitlines() if l.startswith("tran ")][0].split()[2])
        (folder / "wave.dat").write_text("".join(
            " ".join("%g %g" % (t, 0.0) for _ in probes) + "\n" for t in (0.0, tstop)))
        return {}

    monkeypatch.setattr(wake.spice, "run", run)
    return decks


def test_two_runs_gives_the_second_run_its_own_options(monkeypatch, tmp_path):
    from benches import wake
    probes = ("ref", "fb")
    decks = fake_runs(monkeypatch, probes)
    waves = wake.band_waves(4)
    waves.update({n: 0 for n in wake.CONTROLS if n not in waves})
    t_split = wake.edge_time(2) - 0.5e-9
    args = (corner_stub(tmp_path), tmp_path / "a", "x", lambda sh: waves, t_split,
            t_split + 1e-9, probes)
    wake.two_runs(*args)
    wake.two_runs(*args[:1] + (tmp_path / "b",) + args[2:], run_options=wake.OPT_EDGE)
    opts = [[l for l in d.splitlines() if l.startswith(".option ")] for d in decks]
    # held run, then the second run: OPT_TOP by default, RUN_OPTIONS when given
    assert opts == [[".option %s" % wake.OPT_TOP]] * 3 + [[".option %s" % wake.OPT_EDGE]]
