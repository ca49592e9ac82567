# cosim bench: d_cosim starts its outputs at 0, so the held codes were "not held" at edge 0

What failed: the cosim bench's wrapper run in d_cosim with ideal sources (tests/test_cosim.py,
test_wrapper_in_dcosim_parks_then_wakes_on_the_logic_s_edges) failed its code checks: band2,
band0 and nsel1 (band 5, N = 16) "not held 1 from edge 0". The check then looked from half a
reference period before edge 0, i.e. from 0.01 ns, with edge 0 at 1.01 ns.

Cause: d_cosim sets every output to 0 at the operating point and sends the Verilog values
only when the co-simulation first runs; with its 50 ps output delay and the dac_bridge's 20 ps
edge the code pins crossed mid-rail at 60 ps (read in the same run). The logic itself holds
the codes from its pre-roll on; what moved is the bridge's start, not the logic.

Fix: the codes and preset are checked from an eighth of a reference period before edge 0
(0.51 ns), and the deck's first reference edge is at 1 ns, so the codes are set about 0.9 ns
before it, while every enable is still low (the ring, regulator and dividers held): nothing in
the deck runs on the codes' first 0.1 ns. The deck's operating point therefore sees band 0 and
N = 12 codes; they change while everything is held. The enables' edges are checked over the
whole run (any edge but the wake's is an error): through the pre-roll the wrapper shows the
parked values, 0, which are d_cosim's start values too.
