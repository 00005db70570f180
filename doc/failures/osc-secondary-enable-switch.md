# Secondary driver: enable switch starves the tails when fed by the bias block

**Failure.** Scratch runs of the oscillator level at ss (125 C, 1.14 V) that took the core and secondary currents from the bias block, as the IP does, gave a high-mode loop gain of 1.73 against the row's 2 (port admittance, schematic, 2026-12-22). The osc bench feeds the level fixed 50 uA sources and prints 2.04 there, so the row high_mode_gain is met on the bench and not in the IP. The low mode kept its gain.

**Cause.** The secondary driver's mirror current passes its enable switch XSd, a 4 um PMOS whose gate sits at vss while its source sits on the diode node at about 0.6 V. With about 0.6 V of gate drive at ss it cannot pass the reference current. A fixed current source forces the current anyway by pulling ib_sec to -0.89 V, so the bench hides the drop. Fed by the bias block, ib_sec stops near ground and the tails carried 5.3 and 2.1 mA instead of 6.9 and 2.8 mA. The bias block's unit current is also lower at ss (47 uA against 53 uA at tt in the scratch runs), because its reference resistor is rppd at the wcs corner.

**Cold start.** A widened PMOS switch is not enough. With its gate at vss it only conducts while the diode node sits a threshold above vss, and at ss, -40 C, 1.14 V the node is at about 0.61 V against a threshold near 0.6 V. A DC run of the driver alone fed by an NMOS sink of 47 uA (ss, 1.14 V, schematic) left the sink's drain at 20 mV with the 4 um switch and 41 mV with a 16 um switch, so the sink was starved, while an NMOS switch of 4 um with its gate at en held it at 0.44 V. This matches the weak high mode found at ss, -40 C, 1.14 V in the first follower attempt on the held code (primary swing 72 mV).

**Fix.** The switch is a pass gate: the 4 um PMOS XSd with its gate at enb beside a 4 um NMOS XSn with its gate at en, so the NMOS half carries the current whenever the PMOS half runs out of gate drive. The bias block sinks 1.2 units for ib_sec, so the secondary tails reach their planned currents at ss, where the bias block's unit is 47 uA. The osc and chain benches now take the core, secondary and varactor biases from the bias block, as the IP does, and the fixed 50 uA sources are gone from them.

**Result.** Osc bench, schematic, `signoff sim signoff/regainclock.toml osc --corner tt,ss,ff` of a copy of the working tree with the kept varactor sizes (osc-held-code-drift.md) on 2026-12-23, fed by the bias block: high_mode_gain 2.17 at ss (3.19 at tt), low_mode_gain 2.10 at ss, and the held runs at ss, -40 C, 1.14 V start and settle in both modes. With the pass gate and the first varactor sizes of that round the figures were 2.18 and 2.11.

**Shown by.** Rows high_mode_gain and low_mode_gain of the osc bench at every corner, and the held-code row, whose runs include -40 C at 1.14 V.
