# Benches: benches/model.py hides the model package

What failed: after benches/model.py (the model bench) came in, `signoff sim
signoff/mulvane.toml reg --corner fast` stopped at once: "ImportError: cannot import name
'loop' from partially initialized module 'model' (benches/model.py)".

Cause: a script run as `python3 benches/reg.py` gets benches/ as the first entry of sys.path,
ahead of PYTHONPATH, so `from model import spice` finds benches/model.py, not the model
package. benches/model.py already takes its own folder off the path; the other benches did not.

Fix: reg, pump, buffer, divider and preset take benches/ off sys.path before their first
import from model (the same two lines as the model bench). Benches kept elsewhere (ring,
balance, wake, loop, startup) need the same lines, or the model bench a name that does not
shadow the package.
