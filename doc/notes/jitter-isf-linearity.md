# jitter: the linearity check refused the ring as built (5.6 %)

What failed: the estimate on the ring as built (slow, band 7, vctrl 0.3731 V, scratch command
bench `signoff sim build/dev.toml jdev --corner slow`), after the fit was changed for the
start drift (doc/notes/jitter-isf-drift.md), stopped with "ISF not linear: kicks of 1e-16 and
2e-16 C differ by 5.6 %" (limit 5 %).

Cause: not the ring. The 0.2 fC kicks fell between the 0.1 fC ones (the run's period, 249.41
ps, differs from the planned 250 ps, so each 4-cycle slot slips 0.0094 cycle and the phases
spread unevenly), and the check compared each 0.2 fC sample with the 0.1 fC ISF interpolated
across up to 0.045 cycle, where the ISF falls from 18.4e3 to 10.1e3 s/C: at phase 0.158 the
interpolation gave 15.3e3 against a measured 18.4e3. Where a pair did fall close (0.2 fC at
phase 0.6057, 0.1 fC at 0.6053) the two read -21.9e3 and -21.6e3 s/C, 1.6 % apart.

Fix: every other 0.1 fC kick on p1 is followed in the next slot by a 0.2 fC kick at the same
planned phase, so the pair lies within one slot's slip (about 0.01 cycle) and the comparison
no longer spans the ISF's steep parts. Tested by the kick plan's test (tests/test_jitter.py);
rerun end to end in doc/jitter.md.

The paired kicks were not enough for the ring width-scaled by 4 (preview of the ring branch's
cells, band 7, vctrl 0.3960 V, `signoff sim build/dev.toml j4 --corner slow`): -5.6 %. Its
ISF is a quarter of the unscaled one (peaks 4e3 to 5e3 s/C; fit residual 5.5 fs), and one pair
sat on the steep fall after a peak: the 0.2 fC kick at phase 0.676 read -3.55e3 s/C, its
0.1 fC partner 0.009 cycle earlier -4.56e3, the next 0.1 fC sample 0.06 cycle later -0.72e3,
so the interpolation still spanned the fall. Second fix: each 0.2 fC kick sits between two
0.1 fC kicks at the same planned phase (one slot before, one after), and the mean of the two,
a slot's slip either side, is the reference: no interpolation across the ISF at all.
