# div678: no operating point at fast (-40 C) with the clock held high

What failed: at fast the chains deck found no operating point ("gmin stepping failed", "source
stepping failed", then every node nan). div678 alone with ideal sources reproduces it with
clk = vdd (div2's reset holds q high) and any rstb; with clk = 0 and rstb = 0 it converges.

Cause: with the clock high, TSPC nodes float in DC: x2 and x3 (clocked PMOS off, data NMOS off
for d = 0), the precharge nodes p1..p3 between two PMOS that are off, stack nodes. The OSDI
transistors add no gmin across their junctions, and at -40 C their leakage conductance is
far below 1e-12 S, so the matrix is singular in all but name. Shunts on some of these nodes
alone converged or not depending on which set: not one node, a conditioning problem. In
silicon these nodes are held by their capacitance for the fraction of a ns that matters.

Fix: the divider bench's chains deck carries `.option rshunt=1e10` (10 GOhm from every node to
ground, at most 74 pA a node at fast: under 0.1 % of the dividers' 9 uA; it moves a dynamic node
of 0.3 fF by under 0.3 mV a ns). With it the operating point converges at fast for all four
combinations of clk and rstb. Any deck that holds div678 with its clock high at -40 C (the loop
deck, with div_run low) needs the same option.
