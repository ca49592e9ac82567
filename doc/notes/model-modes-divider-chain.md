# Model bench at N = 14 and 12: the divider chain of one ratio stopped on a missing current

Seen: the first run of the model bench with the later modes (`signoff sim signoff/mulvane.toml
model --corner tt,fast -j 2` on 6d6b64e, 2026-12-22) stopped at both corners on the chain deck of
N = 14: `measure idiv16 avg(TRIG): no such vector as 'i(vdiv16)'`.

Cause: the model bench cuts the divider bench's chain deck to the chain it reads. At N = 16 that
chain is N = 16's, whose supply the deck's one measure (the dividers' current at 4 GHz, a figure
of the divider bench) reads; a deck with the N = 14 chain alone has no such supply.

Fix: the chain deck writes that measure, and run_chains asks for it, only when the N = 16 chain
is in the deck (benches/divider.py); the divider bench itself, with all three chains, is
unchanged. The model bench's chain at N now runs at N x 250 MHz with the release on a whole
number of periods (4 at 3.5 GHz, 3 at 3.0 GHz), as the bench's 1 ns is at 4 GHz.

Shown by a scratch run of fit_divider at tt on f566554's files: N = 14's delay 26.74 ps (N = 16:
26.79 ps in the whole run on 560b5ec); the first-edge excess, which depends on the release's
phase and which the model does not read, read +96.3 ps with the 1 ns release (3.5 periods at
3.5 GHz) and -46.5 ps with 4 whole periods. Then the model bench ran at every corner (the datasheet,
"Modes at N = 12 and 14").
