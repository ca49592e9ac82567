# wake bench: a mismatch seed ran the ring off 4 GHz, and fb fell outside the run

What failed: `signoff sim signoff/mulvane.toml wake --corner slow`, the phase-aligned wake with
mismatch seed 11: "top_s11: 3 fb edges after the release", where the run is sized for four.
The nominal case before it had passed (first fb -93.5 ps after ref k+1, release 47.0 ps before
a rising dclk edge, counts 16, 16, 16, 16, ring at 4.0082 GHz in the top deck).

Cause: the bench held every seed at the nominal lock point's vctrl. With 15 mV sigma on every
device the regulator's input pair has an offset of tens of mV (doc/notes/ring-wake-vring-check.md
saw 24 mV), and at ~10 GHz/V that moves the ring by several per cent, so the ring's phase at
edge k drifted by far more than a period and the fourth fb edge came after the stop time. A
seeded ring at the nominal vctrl is not a ring that was locked before standby: the loop would
have held vctrl where that ring runs at 4 GHz.

Fix: each seed's control voltage is found first on vco decks carrying the same shifts on the
blocks they hold (bias, regulator, ring, buffers), by Newton steps on the nominal gain to within
0.1 % of 4 GHz; the top deck of that seed starts with C1 and C2 at it.
