# Supply ripple: the output's time interval error is 2 to 5 times the 2 ps row

What failed: the ripple bench (benches/ripple.py, row ripple_jitter: the output's peak-to-peak
time interval error under a 10 mV peak-to-peak sinusoid on vdd at 1 to 250 MHz, closed loop,
at most 2 ps), `signoff sim signoff/mulvane.toml ripple --corner C` on c9eb2bd, 2026-12-22:

| corner | ripple_jitter_ps | at | lock point | loop (model/loop.py) |
|---|---|---|---|---|
| tt | 6.661 | 10 MHz | band 5, 0.3940 V | 14.11 MHz, 0.72 dB |
| slow | 4.337 | 1 MHz (10 MHz: 4.302) | band 7, 0.3618 V | 9.39 MHz, 0.71 dB |
| fast | 10.196 | 10 MHz | band 1, 0.4315 V | 12.30 MHz, 1.05 dB |

Grid: the row is judged at 1, 10, 30, 100 and 250 MHz. Between them, near the loop's
bandwidth (8 to 14 MHz) where |1 - H| peaks, the error can be larger: each figure here is a
lower bound of the worst over the band.

Time step: the bench's transients run at 5 ps (50 steps a cycle). Scratch runs of the same
decks at 2.5 ps (tt, 2026-12-22, on c9eb2bd) moved the open-loop figures by +7 % at 30 MHz
(outp 2.74 to 2.94 ps pp, the ring 2.17 to 2.32) and by -2 to -5 % at 250 MHz (outp 2.27 to
2.23, the ring 1.28 to 1.22): a few per cent of figures that miss by 2 to 5 times.

The band that the stated ripple covers (1 to 250 MHz) holds the loop's bandwidth: at
10 MHz |1 - H| is 1.08 / 1.25 / 1.04 (tt / slow / fast), so the loop takes out nothing there,
and at 1 MHz it leaves 0.10 / 0.16 / 0.08 of an open-loop error of 51 / 24 / 72 ps peak to
peak. What the output sees is the open-loop error, and that is set by three paths, in this
order of size.

## 1. The ring's frequency moves with vdd directly (1 to 30 MHz)

The quasi-static pair of the bench (vdd -+ 5 mV) gives dF/dvdd = -128 / -60 / -180 MHz/V
(tt / slow / fast). Through vring it would be vring/vdd x Kvring: 0.083 / 0.22 / 0.067 % of
the ripple reaches vring (the same decks), 10.1 / 18.9 / 7.9 MHz/V by the bench's AC run of
the regulator times Kvring. The rest bypasses the regulator. Scratch decks at tt (the bench's
decks with one supply moved to an ideal source at the corner's vdd; lock point band 5,
0.394 V; 2026-12-22, on c9eb2bd):

| the ripple reaches | static MHz/V | ring's error at 10 MHz, pp |
|---|---|---|
| every block (the bench) | -127.7 | 5.78 ps |
| all but the ring's own vdd pin (band decoder, enable inverter, forcing devices' gates) | -63.0 | 3.13 ps |
| all but the ring's vdd pin and both buffers | -11.4 | 2.25 ps |

The same last split at fast (band 1, 0.4315 V): +5.1 MHz/V static against -180.1, and the
ring's error at 10 MHz 1.43 ps pp against 8.99 (outp 1.38, dclk 1.78).

Two mechanisms, about equal at tt:

- The band bank's switches. Each segment that is in has its NMOS switch's gate at vdd (the
  decoder runs on the ring's vdd pin), so the switch's on-resistance, and the capacitance that
  the ring node sees through it, move with vdd: more vdd, more capacitance, a slower ring.
  The static figure is least where no segment is in (slow, band 7: -60 MHz/V, about what the
  buffers and vring give at tt) and larger with two in (tt, band 5: -128) and six (fast,
  band 1: -180); with the wire doubled fast locks in band 2 (five in) at -94 MHz/V, so the
  figure is not a fixed amount a segment (the lock point and the switches' overdrive move
  too). The scratch split at tt is the measurement; the corners only agree with it.
- The buffers' load on the ring. Each buffer's input is a self-biased inverter on vdd behind
  a 6 fF coupling capacitor; its input capacitance (Miller) moves with its supply, and the
  ring nodes p0/n0 and p2/n2 carry it. Moving both buffers to a quiet supply took the static
  figure from -63 to -11 MHz/V, which is vring's own share.

With both moved, what is left at 10 MHz (56 MHz/V on the ring, 2.25 ps pp) is mostly vring's:
the AC run gives 38 MHz/V there at tt, 1.5 ps pp of ring error at |1 - H| = 1.08. So the
regulator's rejection also has to improve from 10 MHz up (section 2).

## 2. The regulator's rejection (10 to 250 MHz)

vring/vdd rises 20 dB a decade from 10 MHz: 0.35 / 0.99 / 3.1 / 7.1 % at 10 / 30 / 100 /
250 MHz at tt, 0.75 / 2.1 / 6.1 / 10.3 % at slow, 0.19 / 0.53 / 1.7 / 4.2 % at fast (the
transients): the rise of a regulator whose loop gain falls above its dominant pole (the pass
gate's 3 pF), with only 50 fF on vring to hold the output beyond it (a reading of the slope,
not split further). At 250 MHz the ring's modulation is vring's: 805
MHz/V measured on the ring at tt against 781 MHz/V from the AC run times Kvring. It gives the
ring 1.3 to 1.5 ps peak to peak at tt and slow at 100 to 250 MHz, where |1 - H| is 1.

## 3. The buffers' own delay (all frequencies, largest at 250 MHz)

outp's error less the ring's (p0 crossing n0), loop open: 0.75 / 0.73 / 0.86 / 1.08 ps pp at
10 / 30 / 100 / 250 MHz at tt, up to 1.48 ps at slow. Not split further: the input inverter's
switching point is set by vdd, the ring's swing that it takes in through the coupling
capacitor is not. The divider's buffer has its own share (dclk's error less the ring's), which the loop takes out in band; the output
buffer's share passes.

The fb path is small beside these: the dividers' delay moves -51 / -66 / -33 ps/V and the
detector-and-pump's offset +0.6 / -2.8 / +2.4 ps/V, at most 0.56 / 0.75 / 0.40 ps pp at the
output (at the loop's peak, through aliasing near 250 MHz or directly near 10 MHz).

Not in the bench's decks: the pump's output capacitance to its vdd-side nodes, which couples
the ripple onto vctrl. An estimate, not a run: about 1 fF into the filter's 102.5 pF at low
frequency and its 2.5 pF above the zero moves vctrl by at most 2 uV under 5 mV, 20 kHz at
10 GHz/V, under a femtosecond of error at 10 MHz.

## Mend (not made here: each changes a block that every bench fits)

To meet 2 ps the open-loop error near 10 MHz must fall about 4x at fast, and by 1.5x at
100 to 250 MHz at slow.

1. The ring's vdd pin through an RC. It feeds only static gates (the decoder, the enable
   inverter, the forcing devices' gates), so, for example, 200 kOhm x rfac into 5 pF x cfac
   (160 kHz) cuts its ripple 6.4x at 1 MHz and 63x at 10 MHz. The scratch deck with that pin
   quiet is its bound: -128 to -63 MHz/V at tt, 5.78 to 3.13 ps pp at 10 MHz. The RC itself
   in the same deck (200 kOhm into 5 pF between vdd and the pin, tt, scratch on c9eb2bd):
   3.12 ps pp at 10 MHz, the bound; its static figure stays -128.3 MHz/V, as it must (the
   RC passes DC), so at 1 MHz the pin's share falls by the RC's 6.4x only. With the
   buffers' supply quiet as well (mend 2) fast's 10 MHz error falls from 9.46 to 1.38 ps pp
   at outp, 2.08 ps closed loop (Y with the bench's H at fast) and 2.37 with the fb path:
   still over 2 ps without mend 3. Check the
   wake (the forcing devices' 32-fin gates switch from the 5 pF) and the band search's
   settling.
2. The buffers' input off vdd. A small inverter on vring between each ring output and the
   buffer's coupling capacitor would carry the buffer's supply-dependent input capacitance
   instead of the ring node; or the coupling capacitor smaller. The scratch deck with both
   buffers quiet took the static figure to -11 MHz/V (vring's share).
3. The regulator's rejection from 10 MHz up: vring's ripple must fall about 3x at 10 MHz
   (0.35 % to about 0.1 %, a ring share of about 0.5 ps pp) and stay under about 1 % to
   250 MHz (about 0.2 ps pp there). A decap on vring large enough to be the
   dominant pole (the pass gate's 3 pF then moved or removed) does that, but moves the
   regulator's pole that the loop and the model fit (bandwidth row, regulator bench).
4. The output buffer's delay: with 1 to 3 done, its 0.7 to 1.5 ps pp remains; its input
   inverter on a supply filtered like the ring's pin, or a threshold that follows vdd through a
   faster bias network.

With the wire load doubled (`--at cwire=0.3e-15`, the same commit and date) the row is
missed by as much: 5.89 / 4.50 / 8.25 ps at tt / slow / fast, each at 10 MHz (fast then locks
in band 2).

Re-run the ripple bench at the three corners after each, with the ring, regulator, buffer,
wake and loop benches.
