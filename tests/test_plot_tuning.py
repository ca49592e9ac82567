"""benches/plot_tuning.py draws a ring bench tuning.csv and refuses a file that is not one."""
import pytest

from benches import plot_tuning

CSV = """band,temp_c,vctrl_v,vring_v,f_ghz,deck
0,25,0.3000,0.30100,1.758,table
0,25,0.4298,0.43050,3.324,table
0,25,0.5000,0.50080,3.637,table
1,25,0.3000,0.30100,1.869,table
1,25,0.4298,0.43050,3.528,table
1,25,0.5000,0.50080,3.856,table
0,25,0.3919,0.39250,3.000,window
0,125,0.3298,0.33000,3.010,window
0,125,0.3369,0.33700,3.070,window
"""


def test_draws_a_png_from_a_tuning_csv(tmp_path):
    p = tmp_path / "tuning.csv"
    p.write_text(CSV)
    out = tmp_path / "t.png"
    plot_tuning.main(str(out), ["tt=%s" % p], "whole run on 0000000")
    assert out.stat().st_size > 1000


def test_refuses_a_table_without_the_columns(tmp_path):
    p = tmp_path / "ring_f_table.csv"
    p.write_text("band,vctrl_v,vring_v,f_ghz\n0,0.3,0.301,1.75\n")
    with pytest.raises(SystemExit):
        plot_tuning.main(str(tmp_path / "t.png"), ["tt=%s" % p], "run")
