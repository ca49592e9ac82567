# Model bench at fast: the standby leakage's operating point failed

Seen: `signoff sim signoff/mulvane.toml model --corner fast --out build/signoff/model_fast`
stopped in the preset bench's standby .op (leak): gmin and source stepping failed, "singular
matrix: check nodes n.xlpf.nvb_p#di and vam_lpf#branch", then "Timestep too small; trouble with
node xpreset_d1.n_m0_d". With reg_en low the bias and regulator nodes float, and at -40 C the
OSDI devices add no gmin of their own.

Fix: when that .op fails, the model bench solves the same deck (the preset bench's deck
builder) once more with rshunt = 1e12 (1 TOhm to ground on every node, 0.4 pA at 0.40 V, about
a thousandth of the leakage measured at tt and slow), as the preset bench's droop run already
does at fast. The preset bench's own leak run builds the same deck without rshunt (not run
here at fast).
