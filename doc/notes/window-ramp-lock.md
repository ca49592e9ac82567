# Ring: the lock leaves the window over the temperature ramp with the band held

Seen: the ring bench's window figures (band picked by the search at the corner's temperature
and vmid, held to the other end of -40 to 125 C), on the flat vmid (0.58 vdd divider), cell
of f08a3a4, bench of 706563f: window_margin_mv 15.8 / 46.6 / -39.7 mV at tt / slow / fast.
tt: N = 12 on band 1, 0.3745 V at 25 C, 0.3158 V at 125 C. fast: N = 12, 14 and 16 all on
band 1; N = 12 0.3604 V at -40 C, 0.2603 V at 125 C; N = 14 0.3916 V, 0.3001 V. The lock's
dv/dT: -0.47 to -0.49 mV/C at slow, -0.51 to -0.55 at tt, -0.53 to -0.61 at fast.

Cause: two. (1) A search level flat in temperature against the lock's slope: the ramp moves
the lock 80 to 100 mV from where the search put it, up to a band step below vmid. (2) The
search never tries band 0: where band 1 at vmid already runs above N x 250 MHz (tt: band 0
3.179 GHz at vmid, so N = 12; fast: band 1 4.074 GHz at vmid, so every N) the lock sits more
than a step below vmid, on band 1's curve, wherever vmid is.

Fix: for (1), vmid on the lock's slope (analog/vmid.sp: two diode-connected NMOS, -0.46 / -0.53
mV/C below / above 25 C), at 0.430 / 0.374 / 0.469 V at tt / slow / fast: slow went from 46.6
to 50.2 mV, N = 14 and 16 at tt to 40.8 and 56.8 mV. (2) is not vmid's: tt stays 15.8 mV and
fast -39.7 mV (the same band-1 locks) until the bank's centre moves down at tt and fast or the
search reaches band 0 (design review R43).

A search at the other end takes the same bands: slow at -40 C (`--at temp=-40`, vmid 0.448 V):
bands 2 / 5 / 7 for N = 12 / 14 / 16, as from 125 C, margin 50.2 mV.

Run: `signoff sim signoff/mulvane.toml ring --corner C --out build/window/ring_C` (before) and
`.../ring2_C` (after), on the working tree at 706563f with the analog/vmid.sp of c12e336.
