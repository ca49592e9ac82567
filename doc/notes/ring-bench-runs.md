# ring bench: two runs lost before a figure

1. `signoff sim signoff/mulvane.toml ring --corner fast` ran its 24 decks (about 25 minutes on a
   loaded machine) and then stopped: "AttributeError: module 'model.measure' has no attribute
   'band_steps_pct'". Cause: the step helper had been moved into benches/ring.py while the run
   had already loaded the earlier text that called it from model/measure.py. The table it wrote
   (ring_f_table.csv) was kept for design only; no row takes a figure from it. Fix: the helper
   lives in benches/ring.py with its tests (tests/test_ring_bench.py), and the bench was run
   again from the committed text.

2. After benches/model.py (the model bench) arrived, every bench started as
   `python3 benches/NAME.py` failed at once: "ImportError: cannot import name 'loop' from
   partially initialized module 'model' (.../benches/model.py)". Cause: Python puts the
   script's own folder first on the path, so `from model import spice` found benches/model.py
   before the model package. Fix: the ring, balance and regulator benches run as modules
   (`python3 -m benches.NAME`), with the repository root first on the path; any other bench
   started as a script meets the same error.
