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
