# Oscillator: the frequency stood 0.55 % off at the end of the run-up after a wake

**Failure.** With the secondary driver's tail line filtered and bypassed through a 24-cycle run-up, the first wake run of the osc bench's start deck (high mode, code 3, vtune 0.60 V, tt, schematic) read 6.5868 GHz at the end of the run-up against 6.6230 GHz from the settled run, -0.55 %, against the 0.05 % that the new rows ask. The tail line itself had come within 1 mV of its bias 60 ns after the core's enable. The frequency was still falling slowly when the run ended.

**Cause.** Two slow nodes, neither of them the driver's.
- The varactor gates. The core's start moves the primary's common mode from 0.08 V to 0.36 V (high mode) or 0.51 V (low mode) at tt, and each gate follows it through its 1.5 pF coupling capacitor. The transmission gates that tie the gates to their taps for four cycles after the start do not hold them there, and once released each gate returned through its 100 kohm with a time constant near 150 ns, pushing its charge into the tap's filter.
- The taps. That charge lifted vvar0 by 23 mV over the run-up, and the taps' filters keep it for 16 us. At about -420 MHz/V a tap, this was most of the offset.

A second, smaller cause sat in the driver: with its pass gates open the bias block's sink XMn2 saw its drain fall to vss, and its gate, on the filtered line that it shares with the core's tail sink, took the step and kept it for the filter's 16 us.

**Attempts.** Each a scratch run of the start deck at tt (2026-12-25, schematic), frequency over the last 4 ns (high) or 8 ns (low) of the run-up against the settled long run:

1. Tail filter bypassed through the run-up, gates tied for four cycles as before: -0.55 % after a wake and -0.25 % after a change from low mode (high mode).
2. Each gate held to its tap through 4 kohm and a wide transmission gate until the detector starts, with the taps' filters bypassed over the same time: -0.43 % at the end of the run-up and -0.62 % once the hold opened (high mode, wake); the taps still rose 21 mV, because the string behind them is 2 to 4 kohm.
3. Each gate resistor opened at its tap end while the core is off after it has run, so that the coupling capacitors keep the charge of the running oscillator and the gates come back to their taps with the common mode; the sink's diode kept on in every state; gate_set only through the core's first start (landed).

**Fix.** Attempt 3. The start deck (24 ns of running in the same or the other mode, 20 ns off with drv_fast high, then the run-up) gave, against the settled long run:

| Corner | High, wake | High, change from low | Low, wake | Low, change from high |
|---|---|---|---|---|
| tt | +0.003 % | +0.050 % | -0.118 % | -0.848 % |
| ss | +0.016 % | +0.064 % | -0.083 % | -0.826 % |
| ff | -0.019 % | +0.033 % | -0.139 % | -0.842 % |

A mode change still moves the primary's common mode by 0.15 V between the modes, and the held gates follow it. After a change the band search runs, and the search's long final count follows the run-up by more than 1 us. Low mode is judged by relock, which runs the wake with the logic.

The osc bench's rows in the clean-clone CI run of commit a5fca55 (bank and driver extracted) read 0.005, 0.010 and 0.025 % after a wake and 0.053, 0.061 and 0.040 % after a change from low mode, at tt, ss and ff. The change row stays in signoff/pending with the three attempts above.

**Runs.** Scratch copies of the oscillator level and the bias block through regainclock/oscillator.py's start deck at tt, ss and ff (2026-12-25); the rows of the osc bench are in the README's results.
