# vmid: the diode pair's operating point from 0 V went astray

Seen: the first cut of the temperature-following vmid (two 1024-fin diode-connected NMOS in
series, the upper one's body on vss) gave an .op with vmid = -2.0e17 V at ss, 125 C (scratch
.op of the block alone, build/window/vmid); the devices' thermal nodes read 1e16 to 1e21.

Cause: ngspice's first Newton run from 0 V, with the upper device's body at vss and its
source floating between the two, converged on a point far from any solution and took it;
gmin stepping or a nodeset found the right one (0.3431 V).

Fix: each diode's body on its own source (Nd1's on dd). The same .op from 0 V then finds
0.3431 V at once, and the block's sweep over tt / ss / ff at -40 / 25 / 125 C converges
everywhere.

Run: scratch .op decks in build/window/vmid (sweep.py), ngspice 45, kit .pm per process.
