# Divider: low-mode current over its budget

**Failure.** The divider drew 2.30 mA in low mode at tt against its budget of 1.8 mA (1.5 mA for
the prescaler and converter, 0.3 mA for the TSPC chain). High mode drew 2.55 mA against 3.0 mA.

**Cause.** The CML prescaler had no mode input, so it kept the full 0.45 mA in each of its four
clock devices in low mode, where its input runs at 3.28 GHz instead of 6.56 GHz. The split-bias
converter stages added for slow-cold operation cost another 0.16 mA in both modes.

**Fix.** cml_div2 has a new port hi, next to en. The replica finger that biases the clock devices
is fed by two 37.5 uA mirrors, and the second is switched off in low mode, so the prescaler runs at
half its tail current there. Each load is split into a 2.0 um and a 2.4 um rppd section, and a
PMOS switch shorts the upper section in high mode, so the load about doubles in low mode and the
swing and latch gain hold. The divider level passes its hi input to the prescaler, and the divider
bench runs its 3.0 GHz prescaler case with hi low and its 7.0 GHz case with hi high.

**Attempts.** The divider bench printed the figures below, from schematic netlists on 2026-12-22.

| Change | Low mode, tt | High mode, tt | Crossing, ff 125 C 1.14 V bcs |
|---|---|---|---|
| First cut | 2.30 mA | 2.55 mA | all ratios met |
| Half the clock-device current in low mode | 1.67 mA | 2.53 mA | 3.0 GHz prescaler ratio 0.98, low ratio 15.9906 |
| Half the current and twice the load in low mode | 1.59 mA | 2.53 mA | 3.0 GHz ratio 2.0005, low ratio 16.0003 |

Halving the current alone lowered the latch's gain below what it needs to hold at ff, 125 C and
1.14 V with bcs rppd, so the prescaler followed its input there. The low-mode ratio and the
3.0 GHz prescaler ratio at that crossing and at slow-cold are now rows (divide_low_fast_hot,
prescaler_slow_fast_hot, divide_low_slow_cold).

In the IP the divider's ibias comes from the bias block and is about 17 % low at ss. Scratch runs
of the ss deck with every ibias at 41.4 uA still gave every ratio within its limits at 125 C and at
-40 C.

**Run.** `signoff sim signoff/regainclock.toml divider` at tt, ss and ff, with the crossing rows
in the same runs. The second attempt's crossing figures are from the ff run of that attempt.
