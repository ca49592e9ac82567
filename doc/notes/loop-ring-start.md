# loop bench: the ring did not start when its enable came before vring

What failed: the first whole-loop runs powered the deck up from rest (`uic`, filter preset by
.ic) with ring_en released 0.2 ns after the start, while the regulator was still bringing vring
up (vring reached 0.409 V after ~10 ns, tt). The ring never oscillated: outp made two edges in
35 ns and fb none, so the bench stopped with "no fb edge after the divider's release".

Cause: with the enable released before its supply is up, the ring's eight nodes rise together
from 0 V and can settle in the even-mode (p = n) state that the en forcing exists to prevent
(second review, case 1); the forcing only helps if it is held until vring has settled.

Fix: the bench now starts from an operating point with vring settled and releases ring_en
0.3 ns after it, as the logic will after counting the regulator's wake time (reg bench
wake_ns: 12.8 / 15.1 / 9.5 ns at tt / slow / fast). The logic's standby controller must keep
ring_en low until that count has passed (signoff/pending, key logic).
