# logic: the "search that cannot succeed" case could still succeed

What failed: the first unreachable parameter set scaled every band's ring frequencies by 0.6.
With the model's first Plant and its nominal first-cut sets (not from a run), band 7 at
vctrl = vdd (0.7 V) still ran 4.27 GHz at tt (slow 4.06, fast 4.63 GHz; Plant.f_of_band(7, 0.7)
on the scaled sets), above the 4.0 GHz target at N = 16: the pump could have reached lock near
the top rail, so cal_fail would have been a wrong answer.

Cause: the scale was chosen from the frequencies at vmid, not at the top of the control
window, where the ring table is extrapolated upwards (6.77 to 7.71 GHz at vdd in band 7).

Fix: scale 0.5 (tb/plant_sets.py): band 7 at vdd is then 3.39 / 3.56 / 3.86 GHz at slow / tt /
fast, so no band reaches 4.0 GHz anywhere the pump can drive vctrl. The case uses the slow set.
The figures are to be taken again on the model bench's run sets when they replace the first cut.
