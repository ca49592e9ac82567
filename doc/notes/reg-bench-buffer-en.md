# Regulator bench: "ngspice exited 1" in the wake run at fast after the buffer got its enable

What failed: `signoff sim signoff/mulvane.toml reg --corner fast` stopped in its wake run at
vctrl = 0.40 V (wake_v400: ngspice exited 1). The same bench had met its rows at fast before
the buffer's enable came in.

Cause: the bench's decks tied both buffers' new en pin to the bias and regulator enable, which
rises at 1 ns while the ring is held (ring_en = 0 to 40 ns in the wake runs). An enabled
buffer beside a held ring rests at its switching point, the metastable operating point of
doc/notes/buf-idle-midrail.md, where small transient steps fail. The logic never makes that
state: it raises buf_en with ring_en.

Fix: in the bench's decks both buffers take ring_en as their en, as the logic drives them. The
wake runs at fast then ran through (0.30, 0.40 and 0.50 V), and the rows' runs follow.
