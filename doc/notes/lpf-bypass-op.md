# Whole decks' operating point: 'singular matrix' at the filter's R bypass (design review R39)

What was seen: the loop bench's lock deck and the wake bench's parked deck (vctrl and c1 held
by .ic, rshunt 1e10), cut to the operating point of their transient (`tran 1e-12 2e-12`),
logged "singular matrix: check node n.xpll.xlpf.nby_p#di" during dynamic gmin stepping at tt
(both decks) and slow (both; also "nby_p#t and vdd#branch"); at slow the wake deck's gmin
stepping then failed and source stepping found the point. fast logged none. The op was found
in every deck. (Scratch copies, analog/ as committed on 706563f.)

Cause: it is a pivot failure, not a node without a DC path. The bypass gate was the one device
wired straight across the two nodes that the .ic holds (vctrl and c1). It sits off at exactly
0 V drain to source, and its internal nodes (#t, #di) sit 1 mOhm from its terminals (1.0 uV at
1 mA on one 192-fin device at tt: the kit's rshd/rshs are 0). Evidence, slow loop deck: .ic on
vctrl alone gave no singular line; with Nby_n removed, Nby_p gave the singular line, a failed
gmin stepping and source stepping; with Nby_p removed, nby_n#t gave it; with no bypass there
was none. The filter alone with the same .ic converges cleanly at tt and slow.

Fix: the gate goes between nodes of its own, bv and by, with 10 Ohm x rfac from vctrl and from
c1 (analog/lpf.sp). In lock the gate is off and the two resistors carry no current, so they
add no load on vctrl and change nothing in the loop.

Run, same decks at tt / slow / fast, each in six element orders (as written, reversed, four
seeded shuffles: 36 decks): singular lines in 27 of 36 before and 3 of 36 after (all still on
nby_p), 0 of 24 with no bypass. With the element order as written, none after at any corner.
Gmin stepping still fails, with the op then found by source stepping, in 9 of 36 before and 11
of 36 after, and in 4 of 24 with no bypass. As written, the wake deck fails that way at tt and
slow after (at slow only before). Such failures come and go with the element order alone, and
occur with no bypass at all, so they come from the whole deck, not from the filter; they are
still open. Every deck also starts gmin stepping because its direct Newton fails, even with
every filter gate removed, and so do the preset bench's own small decks.
Preset bench (`signoff sim signoff/mulvane.toml preset --corner C`; before on ccf418c, after on
706563f with this filter), tt / slow / fast: preset_leak 0.5159 / 0.8150 / 0.6841 nA before,
0.5163 / 0.8156 / 0.6843 after; preset_droop 0.05107 / 0.06776 / 0.08411 mV before, 0.05105 /
0.06777 / 0.08411 after; path_ohm 584 / 828 / 414 to 603 / 850 / 429; settle_ns 373 / 609 /
219 to 381 / 620 / 224; inject_mv 3.50 / 3.99 / 2.71 to 3.51 / 4.00 / 2.72. Every row met.
