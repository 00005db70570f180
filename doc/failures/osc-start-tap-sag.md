# Oscillator: varactor bias taps and tail bias sag after start-up

**Failure.** With the varactor gate biases taken from the bandgap reference (osc-held-code-drift.md), loop_low printed correction_pct -76.3 % at tt, 5.8 % at ss and -39.6 % at ff against the row's 1 % (`signoff sim signoff/regainclock.toml loop_low --corner tt,ss,ff` of commit 00087e7, schematic, 2026-12-23); the ten transistor cycles ended 93 ps past zero from a 53 ps start at tt. loop_high still met its row (31.7 %, 59.8 %, 15.3 %).

**Cause.** The ten cycles start 30 ns after the oscillator is kicked, and the low-mode frequency was still rising there: 3.1974 GHz at 30 ns, 3.2032 GHz at 80 ns and 3.2109 GHz at 110 ns (oscillator level fed by the bias block, low mode, code 2, vtune 0.606 V, tt, scratch transient). Three slow nodes were found by probing that run and by swapping parts for ideal ones:

1. The reference's taps. When the tank starts, each varactor gate's mean voltage is pulled about 40 mV below its bias (the large swing on a nonlinear capacitance behind a coupling capacitor), and the twelve gates recharge through their 100 kohm resistors from the taps. The taps sat on a 14.7 uA string with 8 to 20 kohm behind them, so vb0 sagged from 0.378 to 0.365 V and vb2 from 0.797 to 0.780 V over about 50 ns. With ideal taps the rise from 30 to 80 ns fell from +0.18 % to +0.08 %.
2. The core's tail bias. The 640 um low-mode tail device kicks its gate glo through its gate-drain capacitance at start-up, and glo returned through two 2 um PMOS pass switches with little gate drive: it moved from 0.667 to 0.684 V over about 100 ns, and the core current and amplitude with it.
3. The gates' own recharge through 100 kohm, with a time constant near 170 ns. With ideal taps and strong pass switches, 100, 50 and 25 kohm gave -0.04, -0.06 and -0.04 % from 30 to 80 ns, so a smaller resistor, which costs low-mode Q, buys nothing here.

**Fix.** The tap string carries eight times the current (118 uA, XM3 eight copies of XM1) through resistors eight times as wide, with their lengths trimmed so that every tap stays within 2 mV of the first cut from -40 to 125 C at 1.14 and 1.26 V at tt, ss and ff (scratch DC runs). Each tap now has 1 to 3 kohm behind it. The tail-bias pass switches of the core are 20 um. The same scratch transient then gave 3.2105 GHz at 30 ns and 3.2090 GHz at 80 ns (-0.05 %) at tt, -0.04 % at ss and -0.07 % at ff, a slow fall from the gates' recharge, of the size the first low-mode start had (loop-model-ten-cycle-gain.md).

**Shown by.** Rows correction_low and correction_high of the loop benches, and model_agreement_low.
