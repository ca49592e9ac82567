# Model: a plant put in lock took a full-period up pulse at its first edge

Seen: the first Plant.start_locked() run showed fb 192 ps early in its first period and
-1.7 ns by its fourth, then a slow recovery, though v_ctrl and the ring's phase were set for
lock.

Cause: start_locked() set the state as if fb had fallen on ref edge k, but the detector only saw
the ref edge: up rose and stayed high for a whole period (a 160 fC charge, about 80 mV on the
filter's R).

Fix: start_locked() also schedules the dn that fb's edge would have raised (and its flag
clock), so the first period holds one reset-delay-wide pair, as in lock.
