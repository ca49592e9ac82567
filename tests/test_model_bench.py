"""Measurement code of the model bench (benches/model.py): numbers, filter values, the ring's
start from edges, the bandwidth nearer its limit."""
import numpy as np
import pytest

from benches import model as mb
from benches import vco


def test_spice_numbers():
    assert mb.spice_number("2.0k") == pytest.approx(2000.0)
    assert mb.spice_number("100p") == pytest.approx(1e-10)
    assert mb.spice_number("2.5P") == pytest.approx(2.5e-12)
    assert mb.spice_number("1meg") == pytest.approx(1e6)
    assert mb.spice_number("3e-12") == pytest.approx(3e-12)
    for bad in ("2.0kk", "k2", "", "1,5p"):
        with pytest.raises(ValueError):
            mb.spice_number(bad)


def test_filter_values_follow_the_netlist(tmp_path):
    net = tmp_path / "cells.sp"
    net.write_text(".subckt lpf vdd vss vctrl preset vmid\nR1 vctrl c1 {2.0k*rfac}  $ r\n"
                   "C1 c1 vss {100p*cfac}\nC2 vctrl vss {2.5p*cfac}\n.ends lpf\n")
    c = {"netlist": str(net), "rfac": 1.2, "cfac": 0.8}
    r, c1, c2 = mb.filter_values(c)
    assert (r, c1, c2) == pytest.approx((2400.0, 80e-12, 2e-12))
    # a slip in the value reaches the model; a value without its spread factor fails
    net.write_text(net.read_text().replace("{100p*cfac}", "{10p*cfac}"))
    assert mb.filter_values(c)[1] == pytest.approx(8e-12)
    net.write_text(net.read_text().replace("{10p*cfac}", "10p"))
    with pytest.raises(vco.BenchError):
        mb.filter_values(c)
    net.write_text(".subckt lpf a b\nR1 a b {1k*rfac}\n.ends lpf\n")
    with pytest.raises(vco.BenchError):
        mb.filter_values(c)


def test_start_from_edges():
    rel, per = 10e-9, 250e-12
    e = rel + 100e-12 + per * np.arange(48)
    e[:3] += np.array([-30e-12, 15e-12, -4e-12])          # the buffers still recovering
    start, recover, f = mb.start_from_edges(rel, np.concatenate(([rel - 1e-9], e)))
    assert start == pytest.approx(100e-12, abs=1e-14)
    assert recover == pytest.approx(100e-12 + 3 * per - per / 2, abs=1e-14)
    assert f == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(vco.BenchError):
        mb.start_from_edges(rel, e[:20])                    # too few edges
    bad = e.copy()
    bad[-5] += 40e-12                                       # never settles on a line
    with pytest.raises(vco.BenchError):
        mb.start_from_edges(rel, bad)


def test_bw_nearer_limit_both_orders():
    assert mb.bw_nearer_limit(7.0, 12.0) == 7.0             # 7/6 = 1.17 < 18/12 = 1.5
    assert mb.bw_nearer_limit(10.0, 16.5) == 16.5           # 10/6 = 1.67 > 18/16.5 = 1.09
    assert mb.bw_nearer_limit(5.0, 20.0) == 5.0             # 0.83 < 0.9: farther outside low
    assert mb.bw_nearer_limit(8.0, 24.0) == 24.0            # 1.33 > 0.75
    with pytest.raises(ValueError):
        mb.bw_nearer_limit(12.0, 7.0)


def test_lock_estimate():
    pts = [(0.35, 3.6e9), (0.40, 3.9e9), (0.45, 4.2e9)]
    assert mb.lock_estimate(pts, 0.40) == pytest.approx(0.40 + 0.1 / 6, rel=1e-9)
    # above every point: the top two extended; below every point: the bottom two
    assert mb.lock_estimate([(0.35, 3.0e9), (0.40, 3.5e9)], 0.40) == pytest.approx(0.45)
    assert mb.lock_estimate([(0.35, 4.5e9), (0.40, 5.0e9)], 0.40) == pytest.approx(0.30)
    # kept within vmid -+ 0.15 V
    assert mb.lock_estimate([(0.35, 1.0e9), (0.40, 1.1e9)], 0.40) == pytest.approx(0.55)
    with pytest.raises(vco.BenchError):
        mb.lock_estimate([(0.35, 4.0e9), (0.40, 3.9e9)], 0.40)
    with pytest.raises(vco.BenchError):
        mb.lock_estimate([], 0.40)


def test_delays_pick_the_next_edge():
    a = np.array([1.0, 5.0, 9.0, 13.0]) * 1e-9
    b = np.concatenate((a + 150e-12, a + 2.5e-9))
    assert mb.delays(a, np.sort(b), 2e-9) == pytest.approx(150e-12)
    assert mb.delays(a, np.sort(b), 4e-9) == pytest.approx(150e-12)   # the first one after
    with pytest.raises(Exception):
        mb.delays(a, a - 1e-10, 2e-9)                                # B before A: none


def test_overlap_later_rise_to_earlier_fall():
    T = 4e-9
    refs = np.array([1, 2, 3]) * T
    # up rises 5 ps after ref, dn 12 ps after: overlap from the later rise (dn) to the earlier
    # fall (up at +50 ps, dn at +52 ps) = 38 ps; then the same with up and dn swapped
    ur, dr = refs + 5e-12, refs + 12e-12
    uf, df = refs + 50e-12, refs + 52e-12
    assert mb.overlap(refs, ur, dr, uf, df) == pytest.approx(38e-12)
    assert mb.overlap(refs, dr, ur, df, uf) == pytest.approx(38e-12)
    # unequal cycles: the median, not the mean or the first
    df2 = df + np.array([0.0, -20e-12, 30e-12])
    assert mb.overlap(refs, ur, dr, uf, df2) == pytest.approx(38e-12)
    df3 = refs + np.array([30e-12, 31e-12, 60e-12])
    assert mb.overlap(refs, ur, dr, uf, df3) == pytest.approx(19e-12)
    # a pulse far from every ref edge is not counted; fewer than two pairs fail
    with pytest.raises(Exception):
        mb.overlap(refs, ur + 1e-9, dr, uf + 1e-9, df)
    with pytest.raises(Exception):
        mb.overlap(refs, [], dr, [], df)
    with pytest.raises(Exception):
        mb.overlap(refs[:1], ur, dr, uf, df)


def test_ring_run_floor_is_below_the_points():
    f = mb.Fits({"corner": "tt"}, "/tmp")
    assert f.f_floor(0.40, 5) is None
    f.f[(4000, 5)] = (4.0e9, 0.40)
    f.f[(4250, 6)] = (4.5e9, 0.425)
    # same band, higher level: at least the point itself; lower level: less a 25 GHz/V slope
    assert f.f_floor(0.425, 5) == pytest.approx(4.0e9 * 0.95)
    assert f.f_floor(0.375, 5) == pytest.approx((4.0e9 - 25e9 * 0.025) * 0.95)
    # another band at the same level: each band down at most 15 % slower, a band up is faster
    assert f.f_floor(0.425, 4) == pytest.approx(4.5e9 * 0.85 ** 2 * 0.95)
    assert f.f_floor(0.425, 7) == pytest.approx(4.5e9 * 0.95)


def test_ring_run_guess_from_slopes_and_band_steps():
    f = mb.Fits({"corner": "tt"}, "/tmp")
    assert f.f_guess(0.40, 5) is None
    # one point: another band at the same level with no measured band step: the floor's bound
    f.f[(4000, 5)] = (4.0e9, 0.40)
    assert f.f_estimate(0.40, 6) == pytest.approx(4.0e9)
    assert f.f_guess(0.40, 4) == pytest.approx(max(4.0e9 * 0.85 * 0.97, f.f_floor(0.40, 4)))
    # a measured band step (6 %) at one level carries to the others
    f.f[(4000, 6)] = (4.24e9, 0.40)
    f.f[(4250, 5)] = (4.25e9, 0.425)
    assert f.f_estimate(0.425, 7) == pytest.approx(4.25e9 * 1.06 ** 2)
    assert f.f_estimate(0.425, 4) == pytest.approx(4.25e9 / 1.06)
    # two points of the band: the line through the nearest two, also beyond them
    assert f.f_estimate(0.45, 5) == pytest.approx(4.5e9)
    assert f.f_guess(0.45, 5) == pytest.approx(4.5e9 * (1 - mb.GUESS_MARGIN))
    # never below the floor's bound
    assert f.f_guess(0.30, 5) >= f.f_floor(0.30, 5)


def test_lock_estimate_at_the_later_modes_targets():
    # a straight band, 3.0 GHz at 0.30 V rising 10 GHz/V: 3.5 GHz (N = 14) at 0.35 V and
    # 3.0 GHz (N = 12) at 0.30 V, between the points or beyond them
    pts = [(0.30, 3.0e9), (0.325, 3.25e9), (0.35, 3.5e9), (0.375, 3.75e9)]
    assert mb.lock_estimate(pts, 0.40, target=3.5e9) == pytest.approx(0.35, abs=1e-12)
    assert mb.lock_estimate(pts, 0.40, target=3.0e9) == pytest.approx(0.30, abs=1e-12)
    far = [(0.40, 4.0e9), (0.425, 4.25e9)]
    assert mb.lock_estimate(far, 0.40, target=3.5e9) == pytest.approx(0.35, abs=1e-12)
    # the same points give another answer for N = 16's target: the target is used, not 4 GHz
    assert mb.lock_estimate(pts, 0.40) == pytest.approx(0.40, abs=1e-12)


def test_fit_curve_measures_four_grid_levels_around_the_target():
    class Straight:
        """A fake Fits: f = 3 GHz + 10 GHz/V (v - 0.30) in band 1, points memoised by 0.1 mV."""

        def __init__(self):
            self.f = {}

        def freq(self, v, band):
            key = (int(round(v * 1e4)), band)
            self.f[key] = (3.0e9 + 10e9 * (v - 0.30), v)
            return self.f[key]

    fits = Straight()
    fits.freq(0.40, 1)
    mb.fit_curve(fits, 0.40, 1, 3.3e9)          # 3.3 GHz at 0.33 V: grid 0.30 .. 0.375
    assert sorted(k[0] for k in fits.f) == [3000, 3250, 3500, 3750, 4000]
    assert all(k[1] == 1 for k in fits.f)




def test_search_pick_slowest_at_target_in_both_orders():
    # counts 70 / 58 / 63: the nearest to 64 is band 3 (63), but it is slow; the pick is the
    # slowest band counting 64 or more, band 4, whatever order the trials came in
    assert mb.search_pick([(4, 70), (2, 58), (3, 63)]) == 4
    assert mb.search_pick([(3, 63), (2, 58), (4, 70)]) == 4
    assert mb.search_pick([(4, 58), (6, 66), (5, 64)]) == 5
    assert mb.search_pick([(5, 64), (6, 66), (4, 58)]) == 5
    # every band slow: the fastest tried
    assert mb.search_pick([(4, 45), (6, 51), (7, 55)]) == 7
    assert mb.search_pick([(7, 55), (4, 45), (6, 51)]) == 7
    # four trials (band 0 after 4, 2, 1 at or above 64): band 0 when it counts 64 or more,
    # band 1 when it does not, in either order
    assert mb.search_pick([(4, 72), (2, 68), (1, 66), (0, 65)]) == 0
    assert mb.search_pick([(0, 65), (1, 66), (2, 68), (4, 72)]) == 0
    assert mb.search_pick([(4, 72), (2, 68), (1, 66), (0, 63)]) == 1
    assert mb.search_pick([(0, 63), (1, 66), (2, 68), (4, 72)]) == 1
    with pytest.raises(mb.mm.ModelError):
        mb.search_pick([])


def test_coldstart_sched_agrees_with_the_logics_rule():
    import json
    from pathlib import Path
    from tb.harness import search_rule
    for corner in ("tt", "slow", "fast"):
        p = json.loads((Path(__file__).parent / "cases" / ("plant_%s.json" % corner)).read_text())
        t, band, trials = mb.coldstart_sched(p, 16)
        bands, pick = search_rule([c for _, c in trials])
        assert [b for b, _ in trials] == bands and band == pick, corner
        assert 0 < t < 5e-6


def test_coldstart_sched_on_the_four_trial_path():
    # the tt set with its ring scaled (tb/plant_sets.py) so that 4, 2 and 1 count 64 or more at
    # N = 12: the fourth trial, band 0; picked when it counts 64 or more, else band 1
    import json
    from pathlib import Path
    from tb.harness import search_rule
    from tb.plant_sets import band0_fast, band0_slow
    p = json.loads((Path(__file__).parent / "cases" / "plant_tt.json").read_text())
    for derive, want in ((band0_fast, 0), (band0_slow, 1)):
        t, band, trials = mb.coldstart_sched(derive(p, 12), 12)
        bands, pick = search_rule([c for _, c in trials])
        assert [b for b, _ in trials] == bands == [4, 2, 1, 0], (derive.__name__, trials)
        assert band == pick == want, (derive.__name__, trials, band)
        assert 0 < t < 5e-6


def test_plot_modes_reads_the_spans_and_fails_on_a_missing_one(tmp_path):
    from benches import plot_modes
    log = tmp_path / "command.log"
    log.write_text("bw_min_mhz = 9.8\nbw_max_mhz = 15.7\n# a comment\nbw_min_n14_mhz = 8.7\n"
                   "bw_max_n14_mhz = 17.6\nbw_min_n12_mhz = 29.4\nbw_max_n12_mhz = 29.8\n")
    assert plot_modes.spans(plot_modes.figures(log)) == [(16, 9.8, 15.7), (14, 8.7, 17.6),
                                                        (12, 29.4, 29.8)]
    log.write_text("bw_min_mhz = 9.8\nbw_max_mhz = 15.7\n")
    with pytest.raises(KeyError):
        plot_modes.spans(plot_modes.figures(log))
    log.write_text("garbled\n")
    with pytest.raises(ValueError):
        plot_modes.figures(log)
