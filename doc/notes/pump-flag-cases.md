# pump bench: 7 flag errors at fast from the case order, not the detector

What failed: `signoff sim signoff/mulvane.toml pump --corner fast --out build/signoff/pump_fast`
printed flag_errors = 7 of 64 (tt and slow: 0). All seven were in the two cases after
"dn stuck": ldn stayed 1 through the recovery case (fb lagging by 60 ps), and so through the
next case (up stuck, fb dead), where nothing clocks ldn.

Cause: the bench. After dn stuck, dn is high when ref returns. With fb 60 ps after ref, the
first ref edge resets both flip-flops; at fast the reset is over (28 ps) before that fb edge,
so fb sets dn again, and from then on the detector sees fb leading by a period less 60 ps:
a wide dn every cycle, for which ldn = 1 is the right answer. At tt and slow the reset was
still held at the fb edge, which then set nothing, so the same case read as a 60 ps lag.
The case was ambiguous, modulo one period.

Fix: the recovery after dn stuck has fb leading by 60 ps (unambiguous: the returning ref edge
resets the held dn and each later dn pulse is 60 ps); the recovery after up stuck keeps fb
lagging. The detector was not changed.
