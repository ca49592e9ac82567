"""model/simcache.py: a deck run twice is simulated once; the key follows what the simulator
reads (the deck, its included files, the subcircuits it places, files it names) and nothing
else; a failed run stores nothing."""
from pathlib import Path

import pytest

from model import simcache
from model.spice import DONE, SpiceError, run

CELLS = """* two cells
.subckt half a b
r1 a b 1k
.ends
.subckt spare a b
r1 a b 5k
.ends
"""

BODY = """* divider with a cell, corner x
.include {cells}
v1 a 0 dc 0.7
x1 a b half
r2 b 0 3k
.control
op
let vb = v(b)
echo vb = $&vb
wrdata out.dat v(b)
echo {done}
.endc
.end
"""


def _deck(cells, title="* divider with a cell, corner x"):
    return BODY.format(cells=cells, done=DONE).replace("* divider with a cell, corner x", title)


def test_a_second_run_of_the_same_deck_is_read_from_the_store(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    a, b = tmp_path / "a", tmp_path / "b"
    got_a = run(_deck(cells), a, "div", ["vb"])
    # another bench's title line, another folder and run name: the same run
    got_b = run(_deck(cells, "* the same deck from another bench"), b, "div2", ["vb"])
    assert got_a["vb"] == pytest.approx(0.525, rel=1e-9)
    assert got_b == got_a
    assert not (a / "simcache.txt").exists()
    assert "div2: from the store" in (b / "simcache.txt").read_text()
    assert (b / "out.dat").read_text() == (a / "out.dat").read_text()
    assert (b / "div2.log").is_file() and (b / "div2.sp").is_file()
    assert simcache.hits()["runs"] >= 1


def _key(tmp_path, cells_text, deck_edit=lambda d: d):
    cells = tmp_path / "cells.sp"
    cells.write_text(cells_text)
    return simcache.key(deck_edit(_deck(cells)), tmp_path, "set num_threads=1\n")


def test_the_key_ignores_comments_and_cells_the_deck_does_not_place(tmp_path):
    k = _key(tmp_path, CELLS)
    assert _key(tmp_path, CELLS.replace("5k", "7k")) == k                 # spare: not placed
    assert _key(tmp_path, "* another title\n" + CELLS) == k
    assert _key(tmp_path, CELLS.replace("r1 a b 1k", "r1 a b 2k")) != k   # half: placed
    assert _key(tmp_path, CELLS, lambda d: d.replace("3k", "4k")) != k
    assert _key(tmp_path, CELLS, lambda d: d.replace("op\n", "op\n* a comment\n")) == k


def test_the_key_follows_nested_instances_and_named_files(tmp_path):
    nested = CELLS + ".subckt top a b\nx1 a b half\n.ends\n"
    k = _key(tmp_path, nested, lambda d: d.replace("x1 a b half", "x1 a b top"))
    assert _key(tmp_path, nested.replace("r1 a b 1k", "r1 a b 2k"),
                lambda d: d.replace("x1 a b half", "x1 a b top")) != k
    (tmp_path / "in.vvp").write_text("one")
    named = lambda d: d.replace("op\n", "* sim_args\nset x = \"in.vvp\"\nop\n")
    k1 = _key(tmp_path, CELLS, named)
    (tmp_path / "in.vvp").write_text("two")
    assert _key(tmp_path, CELLS, named) != k1


def test_a_failed_run_stores_nothing(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    bad = _deck(cells).replace("echo vb = $&vb\n", "")
    with pytest.raises(SpiceError):
        run(bad, tmp_path / "a", "div", ["vb"])
    with pytest.raises(SpiceError):
        run(bad, tmp_path / "b", "div", ["vb"])
    assert not (tmp_path / "b" / "simcache.txt").exists()


def test_off_runs_every_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("MULVANE_SIM_CACHE", "off")
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    run(_deck(cells), tmp_path / "a", "div", ["vb"])
    run(_deck(cells), tmp_path / "b", "div", ["vb"])
    assert not (tmp_path / "b" / "simcache.txt").exists()
