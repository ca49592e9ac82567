# Model bench: the script shadowed the model package

Seen: the first `signoff sim signoff/mulvane.toml model --corner tt` stopped at once with
"cannot import name 'loop' from partially initialized module 'model' (benches/model.py)".

Cause: the bench's command is `python3 benches/model.py`; Python puts the script's folder
(benches/) first on the path, so `import model` found benches/model.py itself, not the model
package at the root.

Fix: the script takes its own folder off the path before its imports (a comment beside the two
lines says why). Imported as `benches.model` (the loop bench reuses its fits), nothing changes.
