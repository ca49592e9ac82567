# bench drivers: kit cells did not load in ngspice

What failed: the first div2 deck with benches/drive.py's kit inverters stopped before the
transient: "model type mismatch" on every kit transistor, then "could not find a valid
modelname" and "unknown parameter (w)".

Cause: the kit's extracted cell netlist (asap7sc7p5t_28_L.sp) writes its transistors as M
instances with W=; ngspice binds the OSDI BSIM-CMG model only to N instances, and BSIM-CMG has
no W (the width is nfin).

Fix: drive.kit_cells() returns the text of the inverter cells (with their PM_* parasitic
sub-circuits), each device line renamed to an N instance and its W= dropped. The div2 deck then
ran (q period 500.0 ps at 4 GHz in, tt).
