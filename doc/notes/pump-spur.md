# pump: how the reference spur is computed

Bench: benches/pump.py (`signoff sim signoff/mulvane.toml pump --corner CORNER`), runs lock0
and lock. Detector, pump and filter are transistors (with the bias block feeding the pump);
ref and fb are 250 MHz square waves from sources with 20 ps edges through two kit INVx2
cells each; the filter starts at vctrl = c1 = 0.40 V (.ic).

1. lock0: fb in phase with ref, 16 reference cycles (5 ps largest step). The net charge a
   cycle q0 is the filter's capacitor current (C1 + C2) averaged over the last 8 whole cycles.
2. The fb edge is moved by d = -q0 / Icp (Icp from the ramps), the offset at which a closed
   loop would hold: that is the static phase offset, printed as spo_ps.
3. lock: the same run with fb moved by d. Over the last 8 whole cycles (from mid-cycle to
   mid-cycle, away from the pulses) vctrl is resampled at 2000 points a cycle and fitted by
   least squares with a straight line and the first 20 harmonics of 250 MHz. The amplitude A
   of the 250 MHz term is the ripple (ripple_uv). The line takes out what drift is left from
   the open loop (residual_fc is its charge a cycle); fitting it with the harmonics, not
   before them, keeps it from taking part of the tone (a ramp is not orthogonal to a sine:
   removing it first read 0.9 % low on a planted tone, tests/test_pump.py).
4. spur_dbc = 20 log10(Kvco A / (2 fref)): narrow-band FM by a tone of amplitude A gives a
   modulation index beta = Kvco A / fref and sidebands beta / 2 of the carrier.

Kvco: the bench's netlist (signoff cells of bench pump) holds bias, vmid, pfd, cp, lpf only,
so the bench uses 25 GHz/V, the top of the 10-25 GHz/V span of the plan (R7), and prints
kvco_measured = 0. With reg, ring and buf added to the bench's cells it takes Kvco from
benches/vco.py: f at 0.40 V in every band, then the slope over 0.35-0.45 V in the band nearest
4 GHz and its neighbours, the largest of them (kvco_measured = 1). That path ran once at tt
(scratch netlist with all cells): 12.25 GHz/V.

Why the ripple is so small: up and dn pulses overlap for the reset delay (~36 ps at tt) with
matched currents (replica loop), so only the mismatch charge, the pulse-width difference at
the static phase offset and switch feedthrough reach C2; vctrl moves by ~1 uV a cycle and
~80 uV peak-to-peak for a few tens of ps at the edges.

Numbers (final bench, per corner): see the table in the block's datasheet section and the
report of the run; each row names its command.
