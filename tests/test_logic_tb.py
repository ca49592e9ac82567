"""Tests of the logic bench's own measurement code (tb/harness.py, tb/run.py, tb/plant_sets.py)
on records with known answers."""
import pytest

from tb.harness import PHASE_TOL_S, search_rule, settled_index, window_counts
from tb.plant_sets import dead_ring, too_slow
from tb.run import BenchError, parse_reset, parse_results


def recs(errs, cp_en=1):
    return [{"k": k, "cp_en": cp_en, "err": e} for k, e in enumerate(errs)]


def test_settled_index_known_answer():
    errs = [300e-12, -150e-12, 40e-12, -21e-12, 19e-12, None, -5e-12, 2e-12]
    assert settled_index(recs(errs)) == 4          # 21 ps at k = 3 is out, 19 ps is in
    assert settled_index(recs(errs), since=5) == 5


def test_settled_index_both_signs_and_late_excursion():
    # a late excursion of either sign resets the settling point
    for bad in (+25e-12, -25e-12):
        errs = [0.0] * 10 + [bad] + [0.0] * 5
        assert settled_index(recs(errs)) == 11
    assert settled_index(recs([0.0] * 5 + [1e-12] * 3 + [30e-12])) is None


def test_settled_index_needs_closed_loop():
    log = recs([0.0] * 6)
    for r in log[:3]:
        r["cp_en"] = 0
    assert settled_index(log) == 3
    assert settled_index(recs([0.0] * 4, cp_en=0)) is None
    assert PHASE_TOL_S == pytest.approx(20e-12)


def test_search_rule_slow_fast_ties():
    # the pick: the slowest tried band counting 64 or more, else the fastest tried band
    assert search_rule([50, 60, 70]) == ([4, 6, 7], 7)      # only 7 is fast
    assert search_rule([50, 60, 63]) == ([4, 6, 7], 7)      # none fast: the fastest tried
    assert search_rule([70, 60, 66]) == ([4, 2, 3], 3)      # 4 and 3 fast: the slower, 3
    assert search_rule([64, 70, 62]) == ([4, 2, 1], 2)      # 64 counts as fast; 4 and 2: 2
    assert search_rule([63, 66, 65]) == ([4, 6, 5], 5)      # 6 and 5 fast: 5
    assert search_rule([66, 63, 62]) == ([4, 2, 3], 4)      # only 4 is fast
    assert search_rule([63, 60, 65]) == ([4, 6, 7], 7)


def test_search_rule_fourth_trial():
    # 4, 2 and 1 at or above 64: a fourth trial at band 0, read from the fourth count
    assert search_rule([72, 68, 66, 65]) == ([4, 2, 1, 0], 0)   # band 0 fast too: the pick
    assert search_rule([72, 68, 66, 64]) == ([4, 2, 1, 0], 0)   # 64 counts as fast
    assert search_rule([72, 68, 66, 63]) == ([4, 2, 1, 0], 1)   # band 0 slow: band 1
    # band 1 slow as the third: three trials, a fourth count is not read
    assert search_rule([72, 68, 63, 99]) == ([4, 2, 1], 2)
    assert search_rule([72, 68, 63]) == ([4, 2, 1], 2)
    # the other ends stay at three trials whatever the fourth window holds
    assert search_rule([60, 62, 63, 70]) == ([4, 6, 7], 7)
    assert search_rule([70, 60, 66, 10]) == ([4, 2, 3], 3)
    # the band-0 path with only three counts: the rule cannot end, and says so
    with pytest.raises(ValueError):
        search_rule([72, 68, 66])
    with pytest.raises(ValueError):
        search_rule([70, 60])


def test_window_counts_edges():
    log = [{"nfb": 1} for _ in range(400)]
    log[10 + 3]["nfb"] = 5          # before the first window (b + 4)
    log[10 + 4]["nfb"] = 2          # first period of the first window
    log[10 + 68]["nfb"] = 9         # after the first window, in the second's settle
    assert window_counts(log, 10) == [65, 64, 64, 64]
    log[10 + 210 + 67]["nfb"] = 3     # last period of the fourth window (b + 67 < b + 68)
    log[10 + 210 + 68]["nfb"] = 7     # the period after it
    assert window_counts(log, 10) == [65, 64, 64, 66]
    assert window_counts(log, 10, trials=3) == [65, 64, 64]


def test_parse_results(tmp_path):
    xml = tmp_path / "r.xml"
    xml.write_text('<testsuites><testsuite name="t">'
                   '<testcase name="a" classname="m"/>'
                   '<testcase name="b" classname="m"><failure message="x"/></testcase>'
                   '<testcase name="c" classname="m"><error message="y"/></testcase>'
                   '</testsuite></testsuites>')
    assert parse_results(xml) == (3, ["b", "c"])


def test_parse_results_missing_empty_garbled(tmp_path):
    with pytest.raises(BenchError):
        parse_results(tmp_path / "none.xml")
    empty = tmp_path / "e.xml"
    empty.write_text("<testsuites></testsuites>")
    with pytest.raises(BenchError):
        parse_results(empty)
    bad = tmp_path / "g.xml"
    bad.write_text("<testsuites><testcase name=")
    with pytest.raises(Exception):
        parse_results(bad)


def test_parse_reset():
    good = "outputs a: 0\noutputs b: 0\nunknown output bits c: x\noutputs d: 0\n" \
           "reset_unknown_bits = 3\n"
    assert parse_reset(good) == 3
    for bad in ("", good.replace("= 3", "= x"), good + "reset_unknown_bits = 0\n",
                good.replace("outputs d: 0\n", "")):
        with pytest.raises(BenchError):
            parse_reset(bad)


def test_too_slow_halves_every_band():
    p = {"ring_curves": {"0": {"vring": [0.3, 0.5], "f": [2e9, 3e9]},
                         "7": {"vring": [0.3, 0.5], "f": [4e9, 6e9]}}, "source": "x"}
    q = too_slow(p)
    assert q["ring_curves"]["7"]["f"] == [2e9, 3e9] and q["ring_curves"]["0"]["f"] == [1e9, 1.5e9]
    assert p["ring_curves"]["7"]["f"] == [4e9, 6e9]          # the original is untouched
    with pytest.raises(KeyError):
        too_slow({"vmid_v": 0.4})


def test_dead_ring_stops_the_ring():
    p = {"ring_vstop_v": 0.2, "vdd_v": 0.7}
    assert dead_ring(p)["ring_vstop_v"] == 1.0 and p["ring_vstop_v"] == 0.2
    with pytest.raises(KeyError):
        dead_ring({"vdd_v": 0.7})


def test_band0_sets_put_the_search_on_its_fourth_trial():
    # on the three corner sets at N = 12, 14 and 16: bands 4, 2 and 1 fast at vmid, band 0 at
    # least two edges above 64 (band0_fast) or below it with band 1 two above (band0_slow),
    # clear of the window's one extra edge
    from model.mulvane import Plant, band_search_pick
    from tb.harness import load_params
    from tb.plant_sets import band0_fast, band0_slow
    for corner in ("slow", "tt", "fast"):
        base = load_params(corner)
        for n in (12, 14, 16):
            pick, trials = band_search_pick(Plant(band0_fast(base, n)).f_of_band, n)
            assert pick == 0 and [b for b, _ in trials] == [4, 2, 1, 0], (corner, n, trials)
            assert trials[3][1] >= 65, (corner, n, trials)
            pick, trials = band_search_pick(Plant(band0_slow(base, n)).f_of_band, n)
            assert pick == 1 and [b for b, _ in trials] == [4, 2, 1, 0], (corner, n, trials)
            assert trials[2][1] >= 65 and trials[3][1] <= 62, (corner, n, trials)
    q = band0_fast(base, 12)
    assert q["ring_curves"]["4"]["f"] != base["ring_curves"]["4"]["f"]
    assert "band 0 half a band step fast" in q["source"] and "band0" not in base["source"]
    with pytest.raises(KeyError):
        band0_slow({"vmid_v": 0.4}, 12)


def test_counting_plant_gives_exact_counts():
    from tb.harness import CountingPlant
    pl = CountingPlant([40, 50, 60, 63, 64, 66, 70, 80])
    off = {"band": 3, "div_run": 0, "ring_en": 1, "reg_en": 1}
    on = dict(off, div_run=1)
    assert pl.cycle(off)["fb"] == []
    for band, want in ((3, 63), (6, 70), (0, 40)):
        on["band"] = band
        n = [len(pl.cycle(on)["fb"]) for _ in range(200)]
        got = [sum(n[s:s + 64]) for s in (0, 7, 33, 100)]   # any 64-period window
        assert got == [want] * 4, (band, got)
        pl.cycle(off)


def test_run_cases_refuses_a_ratio_the_divider_lacks(tmp_path):
    from tb.run import run_cases
    params = tmp_path / "plant.json"
    params.write_text("{}")
    for n in (13, 8, 17):
        with pytest.raises(ValueError):
            run_cases(str(params), ["coldstart"], str(tmp_path / "w"), n=n)
