"""doc/rows.py, the datasheet's table of rows: margins and worst values with known answers, and a
garbled values file, which must fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "rows.py")
rows = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rows)


def test_margin_one_bound():
    assert rows.margin({"max": 20}, 15) == pytest.approx(25)
    assert rows.margin({"max": 20}, 30) == pytest.approx(-50)
    assert rows.margin({"min": 4}, 5) == pytest.approx(25)
    assert rows.margin({"min": 4}, 2) == pytest.approx(-50)
    # a negative bound: -35 dBc, -94 dBc is far inside
    assert rows.margin({"max": -35}, -70) == pytest.approx(100)


def test_margin_window_and_zero():
    assert rows.margin({"min": 99, "max": 101}, 100.5) == pytest.approx(50)
    assert rows.margin({"min": 99, "max": 101}, 99.5) == pytest.approx(50)
    assert rows.margin({"min": -250, "max": 250}, 300) == pytest.approx(-20)
    assert rows.margin({"max": 0}, 0) is None


def test_worst_in_both_orders():
    assert rows.worst({"max": 5}, [1, 3]) == 3 and rows.worst({"max": 5}, [3, 1]) == 3
    assert rows.worst({"min": 5}, [6, 9]) == 6 and rows.worst({"min": 5}, [9, 6]) == 6
    w = {"min": -2, "max": 2}
    assert rows.worst(w, [0.5, -1.5]) == -1.5 and rows.worst(w, [-1.5, 0.5]) == -1.5


def test_values_corner_from_at(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nlock,tt cwire=3e-16,9.5,ps,schematic\n"
                 "lock,tt cwire=3e-16,7.5,ps,schematic\n")
    assert rows.read_values(p) == {("lock", "tt"): [9.5, 7.5]}


def test_values_of_several_runs_merge(tmp_path):
    a = tmp_path / "a.csv"
    b = tmp_path / "b.csv"
    a.write_text("row,where,value,unit,netlist\nlock,tt cwire=3e-16,9.5,ps,schematic\n"
                 "jitter,tt cwire=3e-16,3.0,ps,model\n")
    b.write_text("row,where,value,unit,netlist\nlock,tt cwire=3e-16,7.5,ps,schematic\n"
                 "jitter,slow cwire=3e-16,3.1,ps,model\n")
    assert rows.read_all([a, b]) == {("lock", "tt"): [9.5, 7.5], ("jitter", "tt"): [3.0],
                                     ("jitter", "slow"): [3.1]}


def test_garbled_values_fail(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value\nlock,tt,nine\n")
    with pytest.raises(ValueError):
        rows.read_values(p)
    q = tmp_path / "other.csv"
    q.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        rows.read_values(q)


def test_readme_status_met_pending_missed_stretch(tmp_path):
    spec = [{"name": "a", "max": 2, "unit": "%", "figure": "balance.x"},
            {"name": "b", "min": 20, "unit": "mV", "figure": "ring.y"},
            {"name": "c", "max": 3, "unit": "ps", "figure": "model.z", "stretch": True,
             "corners": ["slow"]},
            {"name": "d", "max": 0, "unit": "", "figure": "wake.n"}]
    normal = {("a", "tt"): [1.5], ("a", "slow"): [1.9], ("a", "fast"): [2.5],
              ("b", "tt"): [21.0], ("b", "slow"): [-39.7], ("b", "fast"): [50.0],
              ("c", "slow"): [3.2],
              ("d", "tt"): [0.0], ("d", "slow"): [0.0], ("d", "fast"): [1.0]}
    lines, missing = rows.readme_table(spec, normal, {"b"})
    assert missing == []
    assert lines[2] == "| a | <= 2 | % | 1.5 | 1.9 | 2.5 | schematic | missed |"
    assert lines[3] == "| b | >= 20 | mV | 21 | -39.7 | 50 | schematic | missed, pending |"
    assert lines[4] == "| c | <= 3 | ps | n/a | 3.2 | n/a | model | stretch, missed |"
    assert lines[5].endswith("| missed |")           # a count of 1 against 0
    ok = {k: [0.0] for k in normal}
    lines, _ = rows.readme_table(spec[3:], ok, set())
    assert lines[2].endswith("| met |")


def test_readme_row_not_run_is_missed(tmp_path):
    spec = [{"name": "a", "max": 2, "unit": "%", "figure": "balance.x"}]
    lines, missing = rows.readme_table(spec, {("a", "tt"): [1.0], ("a", "slow"): [1.0]}, set())
    assert missing == ["a at fast"] and lines[2].endswith("| not run | schematic | missed |")


def test_pending_keys(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\nmulvane:spec:balance  unmet\nci_budget  open\n\n")
    assert rows.pending_keys(p) == {"balance", "ci_budget"}
