# Secondary driver: the tails' gate line carried the largest noise of the estimate

**Failure.** The tails' bias gave 0.242 of the 0.305 ps of the jitter estimate (model, tt, clean-clone run of commit 793c117). The secondary driver turns the voltage on its tail gate line into frequency at 948 MHz/V, against 27 MHz/V for the core's tail, and that line hung on the driver's own 16 um reference diode with nothing between the diode and 3200 um of tail gate.

**Cause.** The drain noise of the diode and of the bias block's sink device XMn2 reached the tails' gates at every frequency up to the line's own pole near 16 MHz. A .noise run of the bias block and the driver alone (scratch, tt) put 9.5 nV/rtHz at 3 MHz and 6.3 nV/rtHz at 10 MHz on the line, where the loop's error transfer no longer removes the oscillator's noise.

**Fix.** The tails' gates now sit on their own line gt, behind about 250 kohm of rhigh from the diode, with 10 pF of MIM and the tails' 7 pF of gate to vdd, a pole near 40 kHz. Above the pole the resistor's own noise falls as 1/(sqrt(R) C f), so the filter takes the largest capacitor that the cell holds and the largest resistor that the start allows. The filter has to be recharged at every start, because the line sits at vdd while the driver is off. A transmission gate shorts the resistor while drv_fast and en are high, from the driver's enable until the detector starts, and the diode and the bias block's sink grew four times (64 um, 264 uA) with the tails' ratios cut to 15 and 35, so the tail currents stay as they were. The sequencer's run-up in high mode is 24 reference cycles.

Scratch runs of the bias block and the driver alone (drains on 2 ohm, tt, ss and ff, 2026-12-25) chose the sizes:

| Line | Noise at 3 MHz | Tail jitter, scaled to the model's 0.242 ps | Line within 3.4 mV (0.05 %) of its bias after enable, tt / ss / ff |
|---|---|---|---|
| as before, 16 um diode, no filter | 9.5 nV/rtHz | 0.242 ps | |
| 15.6 kohm, 2.4 pF, 66 uA | 5.3 nV/rtHz | 0.198 ps | |
| 50 kohm, 20 pF, 66 uA | 1.15 nV/rtHz | 0.069 ps | |
| 100 kohm, 20 pF, 264 uA | | 0.042 ps | 101 / 140 / 69 ns |
| 250 kohm, 10 pF, 264 uA (kept) | | 0.041 ps | 64 / 88 / 45 ns |

The scaling takes each line's density through the loop's error transfer of the committed tt fit (high code 3, 0.60 V) against the same for the line as it was, whose own figure came to 0.214 ps. With the oscillator running, the line came within 1 mV of its final value 76 ns after the core's enable at tt (scratch wake run).

**Runs.** Scratch decks of the bias block and circuits/sec_driver.sp on the kit's corner models, .noise of the tails' gate line and a transient of the enable; scratch wake runs of the oscillator level (2026-12-25). In the clean-clone CI run of commit a5fca55 the model bench at tt gave the tails' bias 0.058 ps, the tuning path with the tails 0.113 ps (the own row jitter_tuning_path, at most 0.12 ps) and the whole estimate 0.196 ps, against 0.242, 0.261 and 0.305 ps before (model, estimate).
