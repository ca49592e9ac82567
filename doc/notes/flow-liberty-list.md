# flow: the timing step found no Liberty list

What failed: the first run of flow/run.py under signoff (`signoff sim signoff/mulvane.toml flow`,
working tree before commit 0400fcc, 2026-12-22) ran the flow to the end and then stopped with
"make print-WC_NLDM_LIB_FILES gave no Liberty list" (exit 1, no figures).

Cause: the script asks ORFS's make for the corners' Liberty files with `print-VAR` and read
the answer as `VAR = files`; this ORFS prints `VAR: files`.

Fix: the script reads `VAR: files` (commit 0400fcc). The stop itself is the intended
behaviour: a list that can't be read fails the bench rather than timing with no Liberty.
