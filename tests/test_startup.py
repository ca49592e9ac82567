"""benches/startup.py's stop of run 2 and its figures, on signals with known answers: a ring
that starts at ring_en, dividers that count it by 16 from div_run."""
import numpy as np
import pytest

from benches import startup, wake

VDD = 0.7
C = {"vdd": VDD, "process": "tt"}


def square(t, f, t0, lo=0.0, hi=VDD):
    """A square wave of F from T0 (low before), rising at T0 + k / F."""
    ph = (t - t0) * f
    return np.where((t >= t0) & (ph % 1.0 < 0.5), hi, lo)


def record(f_ring, tstop, fb_ratio=wake.N, dt=2e-12):
    """Run 2's columns: the ring from the ring_en pin, fb at f_ring / FB_RATIO from div_run
    (its first edge after N ring periods)."""
    t = np.arange(startup.T_SPLIT, tstop, dt)
    t_ren = wake.ctrl_at(startup.RING_EDGE) + 30e-12
    t_rel = wake.ctrl_at(startup.PRESET_WAIT) + 30e-12
    ren = np.where(t >= t_ren, VDD, 0.0)
    rel = np.where(t >= t_rel, VDD, 0.0)
    vr = 0.43
    p0 = square(t, f_ring, t_ren + 1e-12, hi=vr)
    outp = square(t, f_ring, t_ren + 1e-12)
    fb = (square(t, f_ring / fb_ratio, t_rel + wake.N / f_ring, hi=VDD)
          if fb_ratio else np.zeros_like(t))
    vring = np.full_like(t, vr)
    vctrl = np.full_like(t, 0.43)
    vmid = np.full_like(t, 0.43)
    return [t, ren, rel, fb, outp, p0, vring, vctrl, vmid]


def test_stop_holds_the_fb_edges_of_a_ring_at_the_bound():
    f = startup.f_low(C)
    got = startup.figures(C, record(f, startup.stop_time(f)))
    assert got["failed"] == 0 and got["longer"] is None
    assert got["fb_err_pct"] == pytest.approx(0.0, abs=0.1)
    assert got["f_ring_ghz"] == pytest.approx(f / 1e9, rel=1e-3)


def test_a_slower_ring_runs_again_sized_for_itself():
    f = 0.8 * startup.f_low(C)
    got = startup.figures(C, record(f, startup.stop_time(startup.f_low(C))))
    assert got["longer"] == pytest.approx(startup.stop_time(0.95 * f), rel=1e-3)
    again = startup.figures(C, record(f, got["longer"]))
    assert again["failed"] == 0 and again["longer"] is None


def test_dividers_that_never_count_fail_without_a_run_again():
    f = startup.f_low(C)
    got = startup.figures(C, record(f, startup.stop_time(f), fb_ratio=0))
    assert got["failed"] == 1 and got["longer"] is None


def test_a_miscount_fails():
    f = startup.f_low(C)
    got = startup.figures(C, record(f, startup.stop_time(0.9 * f), fb_ratio=wake.N + 1))
    assert got["failed"] == 1
    assert got["fb_err_pct"] == pytest.approx(-100.0 / 17, rel=0.02)
