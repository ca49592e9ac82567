# jitter: the ring as built takes twice the plan's share at slow

What failed: the jitter estimate (model/jitter.py estimate(), an estimate from .noise and
impulse-sensitivity functions) on the ring as built (18-fin / 24-fin main devices, Ro 6 kOhm),
at slow, band 7, vctrl 0.3731 V (4.010 GHz in the kicked run), loop Icp 32.8 uA, R 2.4 kOhm,
C1 120 pF, C2 3.0 pF, Kvco 8.14 GHz/V, regulator pole 150 MHz, N 16 (bandwidth of |H/N|
10.2 MHz, peaking 0.68 dB, phase margin 63 deg), from the scratch command bench
`signoff sim build/dev.toml jdev --corner slow` (not committed; it calls estimate() with these
values):

| source | ps rms, 10 kHz-100 MHz |
|---|---|
| ring | 5.29 |
| regulator | 1.08 |
| filter R | 1.25 |
| pump | 0.21 |
| dividers and PFD (budget, not run) | 0.06 |
| root sum of squares | 5.54 |

Ring free-running: L(1 MHz) = -76.2 dBc/Hz; Ro 41 % of the white term. The plan allowed the
ring about 2.5 ps at a 10 to 12 MHz bandwidth; the row (4 ps) is missed by the ring alone.
With the same spectra and the pump current raised 1.25 x (arithmetic only, no new run) the
bandwidth is 13.2 MHz and the ring 4.92 ps.

Cause: the free-running ring matches design review R13 (-75.8 there, -76.2 here), but R13's
3.70 ps at 10 MHz took a second-order |1 - H|^2 at zeta 1.5. The loop's own error transfer
1/(1 + G), with the detector's half-period delay and the regulator's pole, has its corner near
the unity-gain frequency (6.0 MHz), well under the 10.2 MHz of |H/N|, and peaks at 1.60
(2.0 dB) in power between 10 and 20 MHz. Of the ring's 5.29 ps, 4.09 ps lies in 1 to 10 MHz
and 3.21 ps in 10 to 100 MHz (arithmetic on the same run's spectra).

Fix: width-scale the ring by k = 4 (design review R13: 1/k the noise power, so about 2.6 ps
here) and take the loop's error-transfer peaking down (phase margin), which the loop's design
owns. The scaled ring's figures are in doc/jitter.md.
