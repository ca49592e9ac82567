# The edge-by-edge model (model/mulvane.py) and its bench (benches/model.py)

Every figure here is from the model, with parameters fitted from the schematic (transistor
block decks at the corner, ideal R and C with the corner's spread, estimated wire loads; nothing
is drawn). Each names its run.

## What the model is

One reference period at a time, from ref edge k to ref edge k+1, the Plant keeps the filter's two
capacitor voltages (v_ctrl on C2, v_c1 on C1 behind R), the regulator's output v_ring, the ring's
phase phi (a rising edge at each whole number), the divider's count and the detector's state.
Between events everything is in closed form:

    filter, current I constant:  Q = C1 v_c1 + C2 v_ctrl rises as I t;
                                 d = v_ctrl - v_c1 -> d_inf = I R C1/(C1 + C2), tau = R C1 C2/(C1 + C2)
    preset (R bypassed):         v_ctrl -> vmid + I r_preset, tau = r_preset (C1 + C2)
    regulator (one pole):        v_ring' = (v_ctrl + offset - v_ring) / tau_r,  tau_r = 1/(2 pi f_reg)
    ring:                        phi' = f_band(v_ring), linearised on sub-steps <= 0.5 ns and
                                 integrated exactly over v_ring's closed form

Events: ref edge (up rises t_pfd later), fb edge (dn rises t_pfd later), both high -> both fall
t_rst later (the detector's reset delay); lup takes up at ref + tau_w, ldn takes dn at
fb + tau_w; the divider raises fb div_delay after every N-th ring edge counted from its release;
controls change t_cq = 50 ps after ref edge k. The pump moves Icp_up(v_ctrl) while up and
Icp_dn(v_ctrl) while dn (cp_en and reg_en high: reg_en is the bias enable), else the standby
leakage i_leak out of v_ctrl. ring_en starts the ring's phase ring_start_s after the pin; the
divider sees ring edges from buf_recover_s after buf_en. reg_en rising gives v_ring the measured
wake (reg_wake_s, as one slower pole until then); reg_en low lets v_ring fall (100 ns, assumed).

The fixed interface (Plant(params, seed), cycle(ctl) -> fb, lup, ldn, phase_err_s, vctrl,
f_ring, t; attributes tref, n) is implemented as written. Additions for benches and the logic's
cases:

- `cycle(ctl, ref_shift_s=x)`: ref edge k+1 falls x from its nominal time (a ref phase jump or
  modulation: the loss-of-lock cases, and the bandwidth's phase step);
- `kick_vctrl(dv)`: both filter nodes move by dv (a disturbance);
- `Plant(params, seed)`: seed 0 is the measured ring start; seeds 1, 2, ... draw it within
  ring_start_spread_s (20 ps): the release phases the Plant offers for relock;
- `start_locked(band, n)`: every control on, v_ctrl at the lock point, fb on ref edge k;
- `band_search_pick(f_of_band, n)`: the logic's search rule (band 4, then -+2, then -+1; the
  pick is the tried band with the least |count - 64|, ties to the higher). Band 0 is never tried
  by the search; only the closed-loop trial's step reaches it.

phase_err_s is fb minus the nearest ref edge of the period's last fb edge; a period with no fb
edge reports the comparison at its own ref edge k when that fb came just before it.

## Parameters (one flat JSON dict; check_params refuses a missing or out-of-range value)

| key | what | from |
|---|---|---|
| r_ohm, c1_f, c2_f | the filter's R, C1, C2 times rfac / cfac | the lpf lines of the corner's netlist |
| vmid_v, r_preset_ohm | vmid, and settle / (Ct ln(vmid/1 mV)) | reg bench's vmid decks (DC, settling through the filter's gates) |
| icp_v, icp_up_a, icp_dn_a | Icp against v_ctrl, 10 mV bins | pump bench's held-up and held-down ramps |
| i_leak_a | standby leakage out of v_ctrl | pump bench's standby sequence, 2 us run, mean over the second microsecond |
| tau_w_s, t_pfd_s | ref pin to the flag clock, ref pin to up | five periods of fb lagging 300 ps (pump bench deck) |
| t_rst_s | up/dn overlap in lock | pump bench's lock0 deck |
| ring_curves | f against v_ring per band | regulator + ring + buffers (benches/vco.py), v_ring = v_ctrl + reg_offset |
| reg_offset_v | mean v_ring - v_ctrl of those decks | same |
| f_reg_hz, reg_wake_s | regulator -3 dB with the ring running at the lock point; wake from rest | reg bench's tone and wake decks |
| ring_start_s, buf_recover_s | ring_en pin to the settled line's first dclk edge; first edge on the line | one release deck (ring and buffers together) |
| div_delay_s | N-th clock edge at div2's pin to fb | divider bench's chains, 4 GHz only |
| t_cq_s, vring_off_tau_s, ring_vstop_v, ring_start_spread_s | 50 ps, 100 ns, 0.20 V, 20 ps | assumed (stated, not measured) |

Bands the bench does not measure get a curve of the nearest measured shape, scaled (a band with
one point to that point; a band with none by log f interpolated between measured bands), an
estimate the Plant records in band_source.

## The bench

`signoff sim signoff/mulvane.toml model --corner C`. The search runs the logic's rule on
vco decks at vmid and vmid -+ 25 mV (the regulator's offset under mismatch): the bands it can
pick are the reachable bands, and only they get curves (four levels of a 25 mV grid around
their 4 GHz point). Bandwidth and peaking: a 2 ps ref phase step on the plant in lock, the fb
phase's first difference is the impulse response, |H(f)| its transform; every reachable lock
point (each band with the offset that picks it); peaking_db is the worst; bw_min_mhz and
bw_max_mhz are printed and bw_mhz is the one nearer its limit in ratio (the row is 6 to 18 MHz,
a 3:1 window). coldstart_us and relock_ns come from the logic's bench (tb/run.py run_cases);
coldstart_sched_us and relock_sched_ns are the model alone under the logic's fixed timing and
rules, a cross-check. rj_ps comes from model/jitter.py at slow.

## Results

RESULTS_TABLE

## The model against the loop arithmetic

COMPARISON

## Fault

tests/faults/model_c1_value.patch writes the filter's C1 as 10p instead of 100p (a dropped
zero). The bench reads the filter's values from the netlist, so the slip reaches the model:
FAULT_RESULT
