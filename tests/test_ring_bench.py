"""benches/ring.py measurement helpers on inputs with known answers: band steps, the parabola's
slope at vmid."""
import numpy as np
import pytest

from model.measure import MeasureError
from benches.ring import band_steps_pct, parabola_slope


def test_steps_of_an_uneven_bank():
    f = [3.0e9, 3.3e9, 3.465e9]                    # +10 %, then +5 %
    s = band_steps_pct(f)
    assert s == pytest.approx([10.0, 5.0], rel=1e-9)
    assert max(s) == pytest.approx(10.0) and min(s) == pytest.approx(5.0)


def test_steps_fail_on_a_band_out_of_order_or_garbled_input():
    with pytest.raises(MeasureError):
        band_steps_pct([3.3e9, 3.0e9, 3.6e9])       # band 1 slower than band 0 (swapped)
    with pytest.raises(MeasureError):
        band_steps_pct([3.0e9])
    with pytest.raises(MeasureError):
        band_steps_pct([3.0e9, float("nan")])
    with pytest.raises(MeasureError):
        band_steps_pct([0.0, 3.0e9])


def test_parabola_slope_of_a_known_curve():
    v = (0.30, 0.411, 0.50)
    y = [3e9 + 10e9 * (x - 0.4) - 20e9 * (x - 0.4) ** 2 for x in v]   # slope 10 - 40 (v - 0.4)
    assert parabola_slope(v, y, 0.411) == pytest.approx(10e9 - 40e9 * 0.011, rel=1e-9)
    assert parabola_slope(v, y, 0.30) == pytest.approx(14e9, rel=1e-9)
    with pytest.raises(MeasureError):
        parabola_slope((0.3, 0.3, 0.5), y, 0.4)


def test_bench_figures_end_to_end_on_stand_in_decks(monkeypatch, tmp_path, capsys):
    """main() on a known table: 6 % steps at vmid, Kvco 10 GHz/V, no deck run."""
    import benches.ring as ring
    from benches import vco
    from model import spice
    c = {"dir": tmp_path, "vdd": 0.7, "corner": "tt", "temp": 25.0}
    monkeypatch.setattr(spice, "corner", lambda: c)
    monkeypatch.setattr(ring, "vmid_level", lambda c: 0.41)

    def freq(c, folder, v, band, f_guess=None, **kw):
        return 3.0e9 * 1.06 ** band + 10e9 * (v - 0.41), v + 0.002, 0.7

    monkeypatch.setattr(vco, "freq", freq)
    monkeypatch.setattr(ring, "temp_checked", lambda *a: None)
    ring.main()
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["step_max_pct"]) < 6.0 + 1e-6 and float(out["step_min_pct"]) > 5.0
    assert float(out["kvco_b3_vmid_ghz_v"]) == pytest.approx(10.0, rel=1e-6)
    assert float(out["f_b0_vmid_ghz"]) == pytest.approx(3.0, rel=1e-9)
    assert float(out["vring_err_max_mv"]) == pytest.approx(2.0, rel=1e-6)
    assert int(out["band_n16"]) == 5            # 3 x 1.06^5 = 4.01 GHz, nearest of 4, 6, 5
    assert (tmp_path / "ring_f_table.csv").is_file()
    # tuning.csv: every point run, the 24 of the table and each window deck, at its temperature
    rows = (tmp_path / "tuning.csv").read_text().strip().splitlines()
    assert rows[0] == "band,temp_c,vctrl_v,vring_v,f_ghz,deck"
    decks = [r.split(",")[-1] for r in rows[1:]]
    assert decks.count("table") == 24
    assert decks.count("window") == int(out["window_decks"])
    assert {float(r.split(",")[1]) for r in rows[1:] if r.endswith("window")} <= {-40.0, 25.0, 125.0}
    assert list(out)[-1] == "cpu_s"
