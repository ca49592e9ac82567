"""model/spice.py: run() fails on every kind of bad run, read_wrdata() on every bad file.

The decks are a resistor divider (no kit devices), so each run takes well under a second;
the .spiceinit that run() writes still loads the kit's OSDI library, as every bench does.
"""
from pathlib import Path

import numpy as np
import pytest

from model.spice import DONE, SpiceError, read_wrdata, reordered, run

CASES = Path(__file__).parent / "cases"

DIVIDER = """* resistor divider
v1 a 0 pulse(0 1 1n 10p 10p 2n 4n)
r1 a b 1k
r2 b 0 3k
"""


def deck(control, body=DIVIDER):
    return body + ".control\n" + control + "\n.endc\n.end\n"


def test_run_returns_the_measures(tmp_path):
    body = DIVIDER.replace("pulse(0 1 1n 10p 10p 2n 4n)", "dc 0.7")
    got = run(deck("op\nlet vb = v(b)\necho vb = $&vb\necho %s" % DONE, body), tmp_path, "ok",
              ["vb"])
    assert got["vb"] == pytest.approx(0.525, rel=1e-9)
    got = run(deck("tran 10p 4n\nmeas tran vbmax max v(b)\necho %s" % DONE), tmp_path, "ok2",
              ["vbmax"])
    assert got["vbmax"] == pytest.approx(0.75, rel=1e-6)


def test_run_writes_a_single_thread_spiceinit(tmp_path):
    run(deck("op\necho %s" % DONE), tmp_path, "init")
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text and "osdi " in text
    assert (tmp_path / "init.log").is_file()


def test_run_without_end_marker_fails(tmp_path):
    with pytest.raises(SpiceError, match="before its end"):
        run(deck("op\nlet vb = v(b)\necho vb = $&vb"), tmp_path, "nomark", ["vb"])


def test_run_that_quits_before_the_marker_fails(tmp_path):
    # ngspice leaves the .control block early, exit code 0: only the marker shows it.
    with pytest.raises(SpiceError):
        run(deck("op\nquit 0\necho %s" % DONE), tmp_path, "quit0")


def test_run_with_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(SpiceError, match="exited"):
        run(deck("op\nquit 1\necho %s" % DONE), tmp_path, "quit1")


def test_run_of_a_deck_that_ngspice_aborts_fails(tmp_path):
    body = DIVIDER + "x1 b 0 no_such_cell\n"
    with pytest.raises(SpiceError):
        run(deck("op\necho %s" % DONE, body), tmp_path, "abort")


def test_run_with_a_failed_measure_fails(tmp_path):
    # v(b) never reaches 2 V: ngspice says "failed" and leaves the measure unset.
    with pytest.raises(SpiceError):
        run(deck("tran 10p 4n\nmeas tran tx when v(b)=2\necho %s" % DONE), tmp_path, "measfail",
            ["tx"])


def test_run_with_a_measure_never_printed_fails(tmp_path):
    with pytest.raises(SpiceError, match="not set"):
        run(deck("op\necho %s" % DONE), tmp_path, "unset", ["vb"])


def test_run_with_an_error_word_fails(tmp_path):
    # No such vector: ngspice goes on to the marker and exits 0; the log has the error.
    with pytest.raises(SpiceError):
        run(deck("op\nlet x = v(nonode)\necho %s" % DONE), tmp_path, "novec")


def test_read_wrdata_of_a_real_ngspice_file(tmp_path):
    run(deck("tran 10p 8n\nwrdata wave.data v(a) v(b)\necho %s" % DONE), tmp_path, "wr")
    t, a, b = read_wrdata(tmp_path / "wave.data", ncols=2)
    assert t[0] == 0 and t[-1] == pytest.approx(8e-9)
    np.testing.assert_allclose(b, 0.75 * a, atol=1e-9)
    assert a.max() == pytest.approx(1.0)
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "wave.data", ncols=3)


def test_read_wrdata_garbled_case_fails():
    with pytest.raises(SpiceError):
        read_wrdata(CASES / "garbled.data")


def test_read_wrdata_text_in_a_number_column_fails(tmp_path):
    p = tmp_path / "text.data"
    p.write_text("0 0 0 1\n1e-12 0.1 1e-12 0.9\n2e-12 abc 2e-12 0.8\n")
    with pytest.raises(SpiceError, match="not numbers"):
        read_wrdata(p)


def test_read_wrdata_ragged_rows_fail(tmp_path):
    p = tmp_path / "ragged.data"
    p.write_text("0 0 0 1\n1e-12 0.1 1e-12\n2e-12 0.2 2e-12 0.8\n")
    with pytest.raises(SpiceError, match="ragged"):
        read_wrdata(p)


def test_read_wrdata_nan_fails(tmp_path):
    p = tmp_path / "nan.data"
    p.write_text("0 0 0 1\n1e-12 nan 1e-12 0.9\n2e-12 0.2 2e-12 0.8\n")
    with pytest.raises(SpiceError):
        read_wrdata(p)


def test_read_wrdata_time_backwards_fails(tmp_path):
    p = tmp_path / "back.data"
    p.write_text("0 0\n2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(SpiceError, match="backwards"):
        read_wrdata(p)


def test_read_wrdata_empty_file_fails(tmp_path):
    p = tmp_path / "empty.data"
    p.write_text("")
    with pytest.raises(SpiceError):
        read_wrdata(p)


def test_read_wrdata_blank_lines_only_fails(tmp_path):
    p = tmp_path / "blank.data"
    p.write_text("\n\n  \n")
    with pytest.raises(SpiceError):
        read_wrdata(p)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_wrdata(tmp_path / "no_such.data")


def test_reordered_is_the_same_circuit():
    body = ("* title line stays first\n.subckt half a b\nr1 a b 1k\n.ends half\n"
            "v1 a 0 dc 1\nx1 a b half\n+ \nr2 b 0\n+ 1k\n")
    d = deck("op\necho %s" % DONE, body)
    r = reordered(d).split("\n")
    assert r[0] == "* title line stays first"
    assert r[1:4] == [".subckt half a b", "r1 a b 1k", ".ends half"]
    assert r[4:9] == ["r2 b 0", "+ 1k", "x1 a b half", "+ ", "v1 a 0 dc 1"]
    assert r[9:] == d.split("\n")[9:]


def test_reordered_run_gives_the_same_figure(tmp_path):
    body = DIVIDER.replace("pulse(0 1 1n 10p 10p 2n 4n)", "dc 0.7")
    d = deck("op\nlet vb = v(b)\necho vb = $&vb\necho %s" % DONE, body)
    a = run(d, tmp_path, "a", ["vb"])
    b = run(reordered(d), tmp_path, "b", ["vb"])
    assert a["vb"] == pytest.approx(b["vb"], rel=1e-12)


def test_a_second_timestep_stop_fails_and_keeps_the_first(tmp_path):
    # a log that says "timestep too small" is run once more reordered; when that one says it
    # too, run() fails, with the first run's deck and log kept beside
    d = deck("op\necho timestep too small\necho %s" % DONE)
    with pytest.raises(SpiceError):
        run(d, tmp_path, "stop")
    assert (tmp_path / "stop.first.log").is_file() and (tmp_path / "stop.first.sp").is_file()
    assert (tmp_path / "stop.log").is_file()
