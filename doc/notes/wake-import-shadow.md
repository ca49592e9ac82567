# wake bench: "cannot import name 'loop' from partially initialized module 'model'"

What failed: `signoff sim signoff/mulvane.toml wake --corner slow`, after benches/model.py (the
model bench) came into the tree: the bench stopped at its first import, `from model import
spice, measure`, with "ImportError: cannot import name 'loop' from partially initialized module
'model' (most likely due to a circular import) (benches/model.py)".

Cause: a script run as `python3 benches/wake.py` has benches/ first on its path, so `model`
names benches/model.py, not the package model/ at the root. The same line fails in every bench
that imports the package and is run as a script (checked: `env PYTHONPATH=. python3
benches/ring.py`, loop.py and divider.py stop with the same error before reading the corner).

Fix: wake.py and startup.py take benches/ off the front of the path before their imports, as
benches/model.py does for itself. The other benches need the same lines (or the model bench a
name that is not a package's).
