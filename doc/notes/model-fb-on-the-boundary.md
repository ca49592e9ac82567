# Model: an fb edge on the reference edge left a period without a comparison

Seen: a plant started in exact lock (tests/test_mulvane.py, scratch cold-start driver) reported
phase_err_s = None in some periods long after lock, so a "stays within 20 ps" test read the
loop as unsettled for 1465 cycles at tt (nominal set) where it had settled in about 105.

Cause: with the static phase error at 0, each fb edge fell within 1e-21 s of a ref edge. The
cycle boundaries were sums of periods, which drift by rounding, so some fb edges fell just after
the boundary: one period held no fb edge, the next held two.

Fix: the ref edge times are k Tref plus the caller's shift (no running sum), and a period with
no fb edge reports the comparison made at its own ref edge k when that fb edge came just before
it (fb leading, within half a period). An fb edge exactly on a ref edge still goes to either
period; the logic sees the same edge either way.
