# flow: the logic was placed in regular-threshold cells

What failed: the first trial of the flow (ORFS by hand in a scratch folder, 2026-12-22) read
the RVT Liberty and LEF (asap7sc7p5t_*_RVT_*, cells *_ASAP7_75t_R), while Mulvane is built on
the kit's low-threshold devices.

Cause: the asap7 platform takes RVT unless the design names another threshold
(ASAP7_USE_VT).

Fix: `ASAP7_USE_VT = LVT` in flow/config.mk, and the SDC's driving cell BUFx2_ASAP7_75t_L
(commit 0400fcc). The bench's runs place *_ASAP7_75t_L cells only, timed with the LVT Liberty
at slow and fast.
