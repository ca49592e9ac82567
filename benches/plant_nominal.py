"""Writes the nominal first-cut plant parameter sets tests/cases/plant_<corner>.json (generated
files; run `PYTHONPATH=. python3 benches/plant_nominal.py`). Not from a run: figures typed in
from doc/pump.md, doc/loop.md, doc/datasheet.md and design review R11, with a made-up ring
curve shape (a quadratic through the lock point with R11's lock-point Kvco, bands 6 % apart).
The model bench (benches/model.py) replaces each with a set fitted at its corner.
"""
import json
from pathlib import Path

# corner: (vdd, rfac, cfac, vmid, Icp, lock band, lock vctrl, Kvco at lock, f_reg, wake,
#          tau_w, reset delay, leak, div delay, vmid source)
CORNERS = {
    "tt": (0.70, 1.0, 1.0, 0.412, 40.64e-6, 6, 0.409, 10.40e9, 420e6, 12.8e-9, 149.4e-12,
           36.3e-12, 0.073e-9, 27.0e-12, 540.0),
    "slow": (0.665, 1.2, 1.2, 0.382, 32.82e-6, 7, 0.36, 9.46e9, 164e6, 15.1e-9, 209.2e-12,
             49.8e-12, 0.122e-9, 34.6e-12, 790.0),
    "fast": (0.735, 0.8, 0.8, 0.439, 51.65e-6, 4, 0.43, 10.28e9, 897e6, 9.5e-9, 110.9e-12,
             28.0e-12, 0.070e-9, 21.3e-12, 374.0),
}


def nominal(corner):
    (vdd, rfac, cfac, vmid, icp, band, vlock, kv, freg, wake, tw, trst, leak, ddiv,
     rvmid) = CORNERS[corner]
    levels = [vmid - 0.1, vmid - 0.05, vmid, vmid + 0.05, vmid + 0.1]
    curves = {}
    for b in range(8):
        k = 1.06 ** (b - band)
        curves[str(b)] = {"vring": [round(v, 4) for v in levels],
                          "f": [k * (4.0e9 + kv * (v - vlock) - 8e9 * (v - vlock) ** 2)
                                for v in levels]}
    return {
        "source": "nominal first cut, not from a run (benches/plant_nominal.py)",
        "corner": corner,
        "tref_s": 4e-9, "vdd_v": vdd,
        "r_ohm": 2.0e3 * rfac, "c1_f": 100e-12 * cfac, "c2_f": 2.5e-12 * cfac,
        "vmid_v": vmid, "r_preset_ohm": rvmid + 300.0,
        "icp_v": [0.30, 0.40, 0.50], "icp_up_a": [icp] * 3, "icp_dn_a": [icp] * 3,
        "i_leak_a": leak,
        "t_pfd_s": 23e-12, "t_rst_s": trst, "tau_w_s": tw,
        "f_reg_hz": freg, "reg_offset_v": 0.0015, "reg_wake_s": wake,
        "vring_off_tau_s": 1e-6, "ring_vstop_v": 0.2,
        "ring_start_s": 0.1e-9, "ring_start_spread_s": 20e-12, "buf_recover_s": 6e-9,
        "div_delay_s": ddiv, "t_cq_s": 50e-12,
        "ring_curves": curves,
    }


if __name__ == "__main__":
    for c in CORNERS:
        Path("tests/cases/plant_%s.json" % c).write_text(json.dumps(nominal(c), indent=1) + "\n")
