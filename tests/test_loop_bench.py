"""The loop bench's own measurement and sequencing code (benches/loop.py, benches/drive.py),
on inputs with known answers. No simulator runs here."""
import re
from pathlib import Path

import numpy as np
import pytest

from benches import drive, loop
from model import mulvane as mm

CASES = Path(__file__).parent / "cases"


def test_agreement_is_worst_difference_in_percent_of_the_step():
    tr = np.array([300e-12, 120e-12, -10e-12, 5e-12])
    mo = np.array([290e-12, 150e-12, -10e-12, 0.0])       # worst: 30 ps at the second edge
    assert loop.agreement_pct(mo, tr, step=150e-12) == pytest.approx(20.0)
    # the same pair in the other order, and a negative step: same figure
    assert loop.agreement_pct(tr, mo, step=-150e-12) == pytest.approx(20.0)
    # a factor of two in the difference shows as a factor of two
    assert loop.agreement_pct(2 * mo - tr, tr, step=150e-12) == pytest.approx(40.0)


def test_agreement_refuses_unequal_or_bad_inputs():
    with pytest.raises(loop.LoopError):
        loop.agreement_pct([0.0, 1e-12], [0.0], step=150e-12)
    with pytest.raises(loop.LoopError):
        loop.agreement_pct([], [], step=150e-12)
    with pytest.raises(loop.LoopError):
        loop.agreement_pct([0.0, np.nan], [0.0, 0.0], step=150e-12)


def test_reference_step_moves_edges_from_k_plus_1_earlier():
    r = np.array(loop.ref_rises(loop.K + 4, -loop.STEP))
    d = np.diff(r)
    assert d[:loop.K] == pytest.approx([loop.TREF] * loop.K)
    # the period that ends on edge K+1 is short by the step; later periods are whole again
    assert d[loop.K] == pytest.approx(loop.TREF - loop.STEP)
    assert d[loop.K + 1:] == pytest.approx([loop.TREF] * (len(d) - loop.K - 1))
    assert loop.STEP > 0           # earlier ref: fb lags more at the first comparison


def test_controls_follow_their_reference_edge():
    for edge in (0, loop.K, loop.K + 2):
        t = loop.ctl_time(edge, -loop.STEP)
        assert t - loop.ref_rises(edge + 1, -loop.STEP)[edge] == pytest.approx(
            loop.DRV_DELAY + loop.CTL_LAG)


def test_clock_edges_text_and_refusals():
    text = drive.clock_edges("ref", [1e-9, 5e-9, 8.85e-9], 1.98e-9, "vdrv")
    pwl = re.search(r"PWL\((.*)\)", text).group(1).split()
    times = [float(x) for x in pwl[0::2]]
    assert times == sorted(times)
    assert 1e-9 in times and 5e-9 in times and 8.85e-9 in times
    assert "Xref_d1 0 vdrv ref_src ref_b mulvane_drv_invx2" in text
    assert "Xref_d2 0 vdrv ref_b ref mulvane_drv_invx2" in text
    with pytest.raises(ValueError):
        drive.clock_edges("ref", [1e-9, 2.5e-9], 1.98e-9)       # rises inside a high phase
    with pytest.raises(ValueError):
        drive.clock_edges("ref", [0.0, 4e-9], 1.98e-9)
    assert ".subckt mulvane_drv_invx2 vss vdd a y" in drive.PLAIN_INV


def _params():
    p = mm.check_params(CASES / "plant_tt.json")
    band = 6
    p["init_vctrl_v"] = mm.Plant(p).lock_vctrl(band, loop.N)
    return p, band


def test_model_sequence_first_error_carries_the_whole_step():
    # Before cp_en the first fb edge does not depend on ref, so the step adds to the first
    # comparison exactly; with no step the same sequence gives the bare start offset.
    p, band = _params()
    e_step = loop.model_errors(p, band, 30, -loop.STEP)
    e_none = loop.model_errors(p, band, 30, 0.0)
    assert e_step[0] - e_none[0] == pytest.approx(loop.STEP, abs=0.5e-12)
    # the loop corrects: the error after 30 cycles is well under the first one
    assert abs(e_step[-1]) < 0.5 * abs(e_step[0])


def test_model_run_pairs_one_fb_edge_a_reference_edge():
    p, band = _params()
    ref, fb = loop.model_run(p, band, loop.K + 12, -loop.STEP)
    assert len(ref) == loop.K + 12
    assert np.diff(ref)[loop.K] == pytest.approx(loop.TREF - loop.STEP)
    assert not np.any(fb < loop.K * loop.TREF)      # the divider is held until edge K


def test_model_run_with_the_lock_runs_k_releases_dividers_one_edge_after_the_ring():
    p, band = _params()
    ref, fb = loop.model_run(p, band, loop.K_LOCK + 12, 0.0, loop.K_LOCK)
    assert not np.any(fb < loop.K_LOCK * loop.TREF)
    assert np.diff(ref) == pytest.approx([loop.TREF] * (len(ref) - 1))


def test_line_point_takes_the_two_points_nearest_the_target():
    pts = [(0.36, 3.60e9), (0.39, 3.90e9), (0.43, 4.34e9)]
    v, k = loop.line_point(pts, 4.0e9)
    # nearest to 4.0 GHz: 3.90 (0.1 GHz off) and 4.34 (0.34 off): slope 11 GHz/V
    assert k == pytest.approx(0.44e9 / 0.04)
    assert v == pytest.approx(0.39 + 0.1e9 / k)
    with pytest.raises(loop.LoopError):
        loop.line_point([(0.40, 4.1e9), (0.41, 4.0e9)])          # falls with vctrl
    with pytest.raises(loop.LoopError):
        loop.line_point([(0.40, 4.1e9), (0.40, 4.2e9)])


def test_correction_sign_right_wrong_and_too_small():
    err = np.array([10e-12, 6e-12, -3e-12, 2e-12])
    assert loop.correction_sign(err, 2e-6 * err / 1e-12) == 1       # fb late: charge up
    assert loop.correction_sign(err, -2e-6 * err / 1e-12) == -1
    assert loop.correction_sign(err * 1e-3, err) == 0                 # under a picosecond
    with pytest.raises(loop.LoopError):
        loop.correction_sign(err, err[:3])


def test_osc_table_sorted_and_refuses_a_falling_curve():
    v, f = loop.osc_table([(0.41, 0.42, 4.1e9), (0.40, 0.41, 4.0e9)])
    assert v == [0.40, 0.41] and f == [4.0e9, 4.1e9]
    with pytest.raises(loop.LoopError):
        loop.osc_table([(0.40, 0.41, 4.1e9), (0.41, 0.42, 4.0e9)])
    with pytest.raises(loop.LoopError):
        loop.osc_table([(0.40, 0.41, 4.1e9)])


def test_osc_table_reaches_the_start_along_its_end_segments():
    pts = [(0.366, 0.36, 4.043e9), (0.376, 0.37, 4.124e9)]
    v, f = loop.osc_table(pts, 0.3607, span=0.02)
    assert v[0] == pytest.approx(0.3407) and v[-1] == pytest.approx(0.3807)
    slope = (4.124e9 - 4.043e9) / 0.010
    assert f[0] == pytest.approx(4.043e9 - 0.0253 * slope)
    assert f[-1] == pytest.approx(4.124e9 + 0.0047 * slope)
    # the start inside the points: they stand as they are, ends carried SPAN out
    v, f = loop.osc_table(pts, 0.371, span=0.002)
    assert v == [0.366, 0.376] and f == [4.043e9, 4.124e9]
    # and the start read from it is the line's, not the end point's
    v, f = loop.osc_table(pts, 0.3607)
    assert float(np.interp(0.3607, v, f)) == pytest.approx(4.043e9 - 0.0053 * slope)


def test_first_fb_counts_n_ring_edges_after_the_release():
    f0 = 4.0e9
    p = {"ring_start_s": 30e-12, "buf_recover_s": 1e-9}
    t = loop.first_fb(p, f0, t_cq=50e-12, k=4, drv=10e-12)
    t_go = loop.T0 + 10e-12 + 50e-12 + 30e-12
    t_div = loop.T0 + 4 * loop.TREF + 10e-12 + 50e-12
    # the first counted edge is the first ring edge after the release; fb on the N-th
    phase = (t_div - t_go) * f0
    first = t_go + (np.floor(phase) + 1 + (phase % 1.0 >= 0.5)) / f0
    assert t == pytest.approx(first + (loop.N - 1) / f0)
    # the ring started later by a part of a period: fb stays on the ring's own edges, and the
    # first counted edge moves by a whole period where the release crosses into dclk's low half
    ms = []
    for x in (0.1, 0.3, 0.45, 0.6, 0.9):
        t_x = loop.first_fb(dict(p, ring_start_s=30e-12 + x / f0), f0, t_cq=50e-12, k=4,
                            drv=10e-12)
        m = (t_x - t) * f0 - x
        assert m == pytest.approx(round(m), abs=1e-6)
        ms.append(round(m))
    assert set(ms) <= {-1, 0, 1} and len(set(ms)) > 1
    # a buffer recovery after the release moves the first counted edge with it
    late = dict(p, buf_recover_s=16.5e-9)
    assert loop.first_fb(late, f0, t_cq=50e-12, k=4, drv=10e-12) > t + 0.2e-9


def test_plant_and_first_fb_count_the_retimed_release_alike():
    # the Plant (model/mulvane.py) and the settling run's first_fb place the first fb edge on
    # the same ring edge, for releases in dclk's high half and in its low half
    p, band = _params()
    p["ring_start_spread_s"] = 0.0
    pl = mm.Plant(dict(p), seed=0)
    f0 = pl.curves[band](p["init_vctrl_v"] + p["reg_offset_v"])
    seen = set()
    for x in (0.05, 0.3, 0.55, 0.8):
        q = dict(p, ring_start_s=p["ring_start_s"] + x / f0)
        ref, fb = loop.model_run(q, band, loop.K + 3, 0.0)
        t_model = fb[fb > loop.K * loop.TREF][0]
        # first_fb works in the deck's time: the Plant's edge 0 is the ref pin at T0 + DRV
        t_deck = loop.first_fb(q, f0, t_cq=q["t_cq_s"]) + q["div_delay_s"]
        assert t_model == pytest.approx(t_deck - loop.T0 - loop.DRV_DELAY, abs=0.2e-12)
        phase = ((loop.K * loop.TREF - x / f0 - q["ring_start_s"]) * f0) % 1.0
        seen.add(phase >= 0.5)
    assert seen == {True, False}


def test_divide_ratio_from_the_environment():
    assert loop.divide_ratio({}) == 16
    assert loop.divide_ratio({"MULVANE_N": "14"}) == 14
    assert loop.divide_ratio({"MULVANE_N": " 12 "}) == 12
    for bad in ("13", "8", "", "sixteen", "16.0"):
        with pytest.raises(ValueError):
            loop.divide_ratio({"MULVANE_N": bad})


def test_simulator_workers_from_the_environment():
    assert loop.simulator_workers({}) == 3
    assert loop.simulator_workers({"MULVANE_LOOP_WORKERS": "1"}) == 1
    assert loop.simulator_workers({"MULVANE_LOOP_WORKERS": " 2 "}) == 2
    for bad in ("0", "-1", "", "two", "1.5"):
        with pytest.raises(loop.LoopError, match="MULVANE_LOOP_WORKERS"):
            loop.simulator_workers({"MULVANE_LOOP_WORKERS": bad})


def test_one_worker_runs_the_calls_one_after_another_in_order():
    # one worker: the bench's pool has no thread of its own (workers - 1 = 0)
    seen = []
    with loop.make_pool(loop.simulator_workers({"MULVANE_LOOP_WORKERS": "1"}) - 1) as pool:
        a = pool.submit(seen.append, "a")
        assert seen == ["a"] and a.done()          # ran at submit, before the next line
        b = pool.submit(lambda x, y=0: x + y, 2, y=3)
        seen.append("main")
        assert b.result() == 5
        bad = pool.submit(lambda: 1 / 0)
        with pytest.raises(ZeroDivisionError):
            bad.result()
    assert seen == ["a", "main"]
    # two workers: a thread beside the caller's
    with loop.make_pool(loop.simulator_workers({"MULVANE_LOOP_WORKERS": "2"}) - 1) as pool:
        assert pool.submit(sum, [1, 2]).result() == 3
    with pytest.raises(loop.LoopError):
        loop.make_pool(-1)


def _square(t, rises, high):
    """0/0.7 V square wave: high for HIGH seconds from each time in RISES (linear 2 ps edges)."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / 2e-12, 0, 1) * np.clip((r + high - t) / 2e-12, 0, 1))
    return 0.7 * v


def test_first_fb_run_passes_on_the_ring_start_that_fit_start_reads(tmp_path, monkeypatch):
    from benches import model as mb
    t = np.arange(0, 16.8e-9, 0.5e-12)
    en = 0.5e-9 + loop.DRV_DELAY + loop.CTL_LAG + 5e-12
    per = 1 / loop.FTARGET
    ref_r = [loop.T0 + 20e-12 + j * loop.TREF for j in range(5)]
    fb_first = ref_r[loop.K_LOCK + 1] + 178e-12
    # a ring that starts 75 ps after its release, its first edges late and settling onto the
    # line (the buffers' recovery), then on the line at N x 250 MHz
    d_rises = [en + 75e-12 + m * per + 40e-12 * 0.5 ** m for m in range(70)]
    cols = [_square(t, ref_r, loop.TREF / 2), _square(t, [fb_first], loop.TREF / 2),
            _square(t, [x + 10e-12 for x in d_rises], per / 2), np.zeros_like(t),
            np.full_like(t, 0.4), _square(t, [x - 20e-12 for x in ref_r], loop.TREF / 2),
            _square(t, [en], 1.0), _square(t, d_rises, per / 2)]

    def fake_run(deck, folder, name, *a, **k):
        assert "v(xpll.dclk)" in deck.splitlines()[-5]        # the run writes dclk
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "first.data", np.column_stack(
            [x for col in cols for x in (t, col)]))
        return {}

    monkeypatch.setattr(loop.spice, "run", fake_run)
    monkeypatch.setattr(loop, "lock_deck", lambda *a, **k: "\n".join(
        ["* deck"] * 4 + ["wrdata first.data %s" % k["vectors"]] + ["x"] * 4))
    c = {"vdd": 0.7, "corner": "tt"}
    first, f_whole, t_run, start = loop.first_fb_run(c, tmp_path, 4, 0.4057)
    assert first == pytest.approx(178e-12, abs=0.5e-12)
    assert f_whole == pytest.approx(loop.FTARGET, rel=1e-4)
    assert t_run == pytest.approx(fb_first - en, abs=0.5e-12)
    want = mb.start_from_edges(en + 1e-12, np.array(d_rises) + 1e-12)   # mid-rail crossings
    assert start[0] == pytest.approx(want[0], abs=0.2e-12)
    assert start[1] == pytest.approx(want[1], abs=0.2e-12)
    assert start[0] == pytest.approx(75e-12, abs=1e-12)


def _job(tmp_path, code):
    """A process in the place of the cosim bench's, printing what CODE prints."""
    import subprocess
    import sys
    sub = tmp_path / "cosim_bench"
    sub.mkdir()
    out = open(sub / "cosim.out", "w")
    proc = subprocess.Popen([sys.executable, "-c", code], stdout=out, stderr=subprocess.STDOUT)
    return proc, out, sub


def test_the_cosim_figures_are_printed_under_its_name(tmp_path, capsys):
    from benches import loop
    loop.finish_cosim(_job(tmp_path, "print('# a comment'); print('lock_err_ps = 3.5');"
                                     "print('ctl_errors = 0'); print('cpu_s = 12.5')"))
    out = capsys.readouterr().out.splitlines()
    assert "cosim_lock_err_ps = 3.5" in out and "cosim_ctl_errors = 0" in out
    assert "cosim_cpu_s = 12.5" in out and "cpu_s = 12.5" not in out


def test_a_failed_or_silent_cosim_run_fails_the_bench(tmp_path):
    from benches import loop
    with pytest.raises(loop.LoopError, match="exit 1"):
        loop.finish_cosim(_job(tmp_path, "import sys; print('lock_err_ps = 3'); sys.exit(1)"))
    (tmp_path / "silent").mkdir()
    with pytest.raises(loop.LoopError, match="no figure"):
        loop.finish_cosim(_job(tmp_path / "silent", "print('nothing')"))
