# Model bench at fast: the regulator's wake deck stopped at the lock point's level

Seen: `signoff sim signoff/mulvane.toml model --corner fast --out build/signoff/model_fast`
stopped in the reg bench's wake deck at v_ctrl = 0.446 V (the fast lock point): "Timestep too
small; time = 6.64 ns ... trouble with node xen_d1.n_m0_d", the internal drain of the first kit
inverter driving the regulator's en, static at that moment.

Cause: the same numerical stop on a bench driver's node as the loop bench's at fast (design
review R12), not the regulator: the same deck runs through at the reg bench's levels.

Fix: the model bench takes the wake at the reg bench's level (0.30, 0.40, 0.50 V) nearest the
lock point; the wake is a large-signal start from rest and the logic waits 32 ns for a wake of
9 to 15 ns, so the level's few tens of mV do not matter to the model. Options unchanged.
