# jitter: the ring-noise file was refused as "time runs backwards"

What failed: the whole estimate (scratch command bench at slow, band 7, vctrl 0.3731 V,
`signoff sim build/dev.toml jdev --corner slow`) stopped after the kicked transient, in the
device-noise step: model/spice.py's read_wrdata refused ring_noise/noise.dat with "time runs
backwards".

Cause: the device-noise deck runs .noise once a device at each of the cycle's 48 bias points
and appends every spectrum to one file, so the frequency column restarts at each block; the
waveform reader rightly refuses a first column that falls.

Fix: model/jitter.py reads that file with its own reader (two finite columns, the block count
checked against points x devices x frequencies, else an error). The later steps were rerun on
the same kicked waveforms (scratch bench jdev2) and then the whole estimate end to end.
