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
    r = np.array(loop.ref_rises(loop.K + 4))
    d = np.diff(r)
    assert d[:loop.K] == pytest.approx([loop.TREF] * loop.K)
    # the period that ends on edge K+1 is short by the step; later periods are whole again
    assert d[loop.K] == pytest.approx(loop.TREF - loop.STEP)
    assert d[loop.K + 1:] == pytest.approx([loop.TREF] * (len(d) - loop.K - 1))
    assert loop.STEP > 0           # earlier ref: fb lags more at the first comparison


def test_controls_follow_their_reference_edge():
    for edge in (0, loop.K, loop.K + 2):
        t = loop.ctl_time(edge)
        assert t - loop.ref_rises(edge + 1)[edge] == pytest.approx(loop.DRV_DELAY + loop.CTL_LAG)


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
    e_step = loop.model_errors(p, band, 30)
    saved = loop.STEP
    try:
        loop.STEP = 0.0
        e_none = loop.model_errors(p, band, 30)
    finally:
        loop.STEP = saved
    assert e_step[0] - e_none[0] == pytest.approx(saved, abs=0.5e-12)
    # the loop corrects: the error after 30 cycles is well under the first one
    assert abs(e_step[-1]) < 0.5 * abs(e_step[0])


def test_model_run_pairs_one_fb_edge_a_reference_edge():
    p, band = _params()
    ref, fb = loop.model_run(p, band, loop.K + 12)
    assert len(ref) == loop.K + 12
    assert np.diff(ref)[loop.K] == pytest.approx(loop.TREF - loop.STEP)
    assert not np.any(fb < loop.K * loop.TREF)      # the divider is held until edge K
