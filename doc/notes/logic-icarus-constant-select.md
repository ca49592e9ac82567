# logic: Icarus "sorry" on the Gray decode loop

What failed: `iverilog -g2012` on the first cut of mulvane_fbcnt printed "sorry: constant
selects in always_* processes are not fully supported" for the Gray-to-binary loop written in
an always_comb block (Icarus 13). The build went on, but the message lands in the bench's logs
and the process was made sensitive to the whole vector.

Cause: Icarus 13 does not take constant part-selects of a vector written by an always_*
process inside a loop.

Fix: the loop moved into a function (gray2bin) used by a continuous assignment; the lock
detector's popcount likewise (ones). `iverilog -g2012 -Wall` then prints nothing, and
`yosys -p "read_slang rtl/*.sv; synth -top mulvane_ctrl"` gives the same cells.
