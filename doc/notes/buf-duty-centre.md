# buf: output duty 1 % high at tt, mismatch run over 53 % (fixed)

What was seen: the buffer bench at tt (`signoff sim signoff/mulvane.toml buffer --corner tt`,
the whole run before this change) gave duty_nom_pct 51.09 and, over the 20 fixed seeds of
15 mV threshold offset, duty_min_pct 50.04 and duty_max_pct 53.19: the stretch row
duty_high_stretch (at most 53 %) missed.

Where the offset comes from (scratch runs of the buffer bench's own point, vctrl 0.40 V, band 3,
tt, each node's duty at its crossing, 2026-12-21, buffer as it was):

| node (output buffer)   | p0, n0     | yp, yn     | wp, wn     | outn, outp |
|------------------------|------------|------------|------------|------------|
| duty, %                | 49.6, 49.6 | 49.9, 50.1 | 50.2, 50.0 | 50.8, 51.0 |

The ring and the first two stages hold 50 % within 0.4 %; the output driver adds 1 %.

Cause: the output driver's 3/2 p/n ratio (12/18 fins), taken from the other inverters, is too
much p-side for this kit into 20 fF: outp's fall comes about 3 ps (1 % of 306 ps) after its rise.

Fix (analog/buf.sp; Cc, Rf and the input inverter are as they were: they are the ring's load):

| device            | before | after | reason |
|-------------------|--------|-------|--------|
| No_n_p, No_n_n    | 12     | 14    | even rise and fall into 20 fF with 17 p fins |
| No_p_p, No_p_n    | 18     | 17    | the same 31 fins in all: the edge into 20 fF holds |
| Nm_n_*, Nm_p_*    | 4, 6   | 4, 6  | the w nodes already cross at 50.0 to 50.3 % |
| Nx_n_*, Nx_p_*    | 1      | 1     | 2 or 3 fins stop the ring-top deck at fast (below) |

Scratch steps at tt (the bench's point and seeds; seeds 11 and 13 are the low and high ends):
output driver 14/16: 49.75 %; 14/17: 50.02 %. Seed 13's offsets on the buffer's devices alone
give +1.6 %, on the ring, regulator and bias alone +1.1 %. A middle stage of 6/9 fins: seeds
49.11 / 52.48 % (no better).

A failure on the way: a cross-coupled pair of 3 fins a device narrowed the seeds' spread by
about 15 % (`signoff sim signoff/mulvane.toml buffer --corner tt`: duty_nom 50.14, duty_min
49.22, duty_max 52.03 %; slow: swing 100.08 %, standby 230.6 nA, recover 3.61 ns), but the
divider bench's ring-top deck (band 7, vctrl = vdd - 0.12 V, `signoff sim signoff/mulvane.toml
divider --corner fast`) then stopped: "Timestep too small ... trouble with node en_b" at
1.21 ns, the en driver's static node. The script's own ring-top deck with those cells stops the
same way (scratch, the fast corner's models, vdd and temperature with vctrl left at 0.58 V:
0.73 ns), with 2 fins too (3.05 ns), and runs to its end with 1 fin and with the buffer as it
was. With 1 fin the divider bench's deck at fast passes its ring top (f_ring_top 5.4909 GHz). Cause not found; a numerical stop like doc/notes/ring-fast-timestep.md,
which reltol 1e-4 no longer covers. The pair stays at 1 fin.

Figures after the fix (`signoff sim signoff/mulvane.toml buffer --corner C --out
/work/runs/buf/...`, 2026-12-21):

| figure                   | tt      | slow    | fast     | before (tt) |
|--------------------------|---------|---------|----------|-------------|
| duty_nom_pct             | 50.02   | 49.94   | 50.01    | 51.09       |
| duty_min_pct (20 seeds)  | 49.08   | -       | -        | 50.04       |
| duty_max_pct (20 seeds)  | 52.39   | -       | -        | 53.19       |
| swing_pct                | 100.83  | 100.05  | 100.94   |             |
| standby_na               | 7.73    | 215.06  | 0.48     |             |
| standby_out_mv           | 0.0011  | 0.052   | 0.00006  |             |
| recover_ns               | 2.88    | 3.61    | 1.98     |             |
| cpu_s                    | 983.3   | 277.5   | 444.1    |             |

The seeds' duties at tt: mean 50.30 %, standard deviation 0.85 %, seed 13 the maximum (52.39 %,
0.61 % inside the row). The seeds sit 0.3 % above the nominal point; a nominal duty of about
49.7 % (output driver 15/17, not run) would centre them.

The divider's clock comes from the same buffer (p2/n2). Divider bench at tt after the change
(`signoff sim signoff/mulvane.toml divider --corner tt`, 2026-12-21), before -> after:
f_ring_top_ghz 4.9590 -> 4.9596; first_fb_excess_n12/14/16_ps -33.76 / -33.65 / -33.61 ->
-33.39 / -33.26 / -33.20; div_delay_n12/14/16_ps 26.86 / 26.90 / 26.89 -> 26.90 / 26.95 / 26.96;
release_phase_ps 187.56 -> 187.93; sample_margin_ps 67.47 -> 67.26; run_lag_ps 24.20 -> 24.08;
run_margin_ps 95.89 -> 96.59; fb_duty_n12/14/16_pct 50.20 / 43.02 / 50.15 -> 50.20 / 43.02 /
50.14; count_errors 0 -> 0; idiv_ua 11.42 -> 11.42; f_div_max_ghz 12.398 -> 12.399;
headroom_pct 150 -> 150. (With the 3-fin pair the ring top had moved to 4.9615 GHz.)
