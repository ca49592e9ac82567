"""flow/run.py's readers on hand-written reports with known answers (tests/cases/flow/)."""
from pathlib import Path

import pytest

from flow.run import (FlowError, check_setup_clean, derate_pct, floorplan, read_figure,
                      route_violations)

CASES = Path(__file__).parent / "cases" / "flow"


def test_route_violations_last_iteration_of_a_clean_route():
    # 6 after the first iteration, 0 at the end; the empty report agrees
    assert route_violations(CASES / "drt_clean.log", CASES / "drc_empty.rpt") == 0


def test_route_violations_left_in_log_and_report():
    # 3 left by the last iteration; the report lists 3 as well
    assert route_violations(CASES / "drt_left.log", CASES / "drc_three.rpt") == 3
    # the report counts even where the log's line says 0
    assert route_violations(CASES / "drt_clean.log", CASES / "drc_three.rpt") == 3


def test_route_violations_missing_report_or_count_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(CASES / "drt_clean.log", tmp_path / "none.rpt")
    (tmp_path / "drt.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        route_violations(tmp_path / "drt.log", CASES / "drc_empty.rpt")


def test_derate_read_back():
    assert derate_pct((CASES / "derate_5.sdc").read_text(), "c") == pytest.approx(5.0)
    # cell 3 % early, 6 % late; net 5 % early, 4 % late: the least is 3 %
    assert derate_pct((CASES / "derate_cell_net.sdc").read_text(), "c") == pytest.approx(3.0)


def test_derate_one_side_or_none_fails():
    with pytest.raises(FlowError):
        derate_pct((CASES / "derate_late_only.sdc").read_text(), "c")
    with pytest.raises(FlowError):
        derate_pct("current_design mulvane_ctrl\n", "c")
    with pytest.raises(FlowError):
        derate_pct("set_timing_derate -early\n", "c")


def test_read_figure_once_and_a_number():
    text = (CASES / "sta_ok.txt").read_text()
    assert read_figure(text, "setup_slack_ps", "c") == pytest.approx(882.36)
    assert read_figure(text, "hold_slack_ps", "c") == pytest.approx(20.86)
    twice = (CASES / "sta_twice.txt").read_text()
    with pytest.raises(FlowError):
        read_figure(twice, "setup_slack_ps", "c")       # two lines: which is it?
    with pytest.raises(FlowError):
        read_figure(twice, "hold_slack_ps", "c")        # infinite: no path timed
    with pytest.raises(FlowError):
        read_figure(text, "recovery_slack_ps", "c")     # absent


def test_floorplan_from_metrics(tmp_path):
    cells, core, util = floorplan(CASES / "metrics.json")
    assert (cells, core) == (1336, pytest.approx(342.047))
    assert util == pytest.approx(45.26)
    (tmp_path / "m.json").write_text('{"finish__design__core__area": 1.0}')
    with pytest.raises(FlowError):
        floorplan(tmp_path / "m.json")
    with pytest.raises(FlowError):
        floorplan(tmp_path / "none.json")


def test_check_setup_gap_or_missing_report_fails(tmp_path):
    check_setup_clean(CASES / "check_clean.rpt")            # empty: no gap
    with pytest.raises(FlowError, match="missing set_input_delay"):
        check_setup_clean(CASES / "check_gaps.rpt")
    with pytest.raises(FlowError):
        check_setup_clean(tmp_path / "none.rpt")
