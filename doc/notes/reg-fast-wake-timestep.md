# reg: the wake run at fast, vctrl 0.50 V, stops on "timestep too small" (open)

Run: `signoff sim signoff/mulvane.toml reg --corner fast --out build/signoff/reg_fast` on the x4
ring (thermometer bank) and the 448-fin pass device, bench text before the buffers' en moved to
ring_en. wake_v500 stopped: "doAnalyses: TRAN: Timestep too small; time = 6.509e-09,
timestep = 2.5e-23: trouble with node "xen_d1.n_m0_d"": the inner drain of the first kit
inverter of the bench's en driver, static at vdd with en high, 5.5 ns after en rose, while the
regulator was pulling vring up. The bench stopped there, so no bandwidth, margin or noise figure
came from this run.

The two wake runs before it ran through. Read from their waveforms (scratch, the bench's rule:
en pin at vdd/2 to |vring - vctrl| <= 5 mV for good): 9.74 ns at 0.30 V and 6.64 ns at 0.40 V,
offsets 0.64 / 0.48 mV at 40 ns. The first cut passed the same bench at fast (wake 9.5 ns).

Cause: not found yet. The node is the bench driver's (as in design review R12's loop run at
fast), so the suspicion is numerical (gear with chgtol 1e-16 at -40 C on a static node while the
x4 pass device's current steps), not the regulator; that is unproven until a run shows it.
Next: the same run with the bench's current text (buffers on ring_en), then with the driver's
inner node relieved, to separate the bench from the block.
