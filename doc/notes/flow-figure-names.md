# flow: the bench's figures came back under the wrong names

What failed: the first signoff run of the flow bench (`signoff sim signoff/mulvane.toml flow`,
commit 0400fcc, 2026-12-22) finished the flow and printed every figure, yet all six rows read
"not measured": "no line 'setup_slack_slow_ns = number' was printed (only: cpu_s)".

Cause: the script printed the rows' full figure names (`flow.setup_slack_slow_ns = 0.882356`).
signoff prefixes a command bench's printed names with the bench's own name, so it looked for
`setup_slack_slow_ns` and found only cpu_s, the one name printed without a prefix.

Fix: flow/run.py prints the names without the bench's prefix (commit 0a609d2); the same run
then met all six rows (doc/flow.md, "Results").
