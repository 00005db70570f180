# Secondary driver: enable switch starves the tails when fed by the bias block

**Failure.** Scratch runs of the oscillator level at ss (125 C, 1.14 V) that took the core and secondary currents from the bias block, as the IP does, gave a high-mode loop gain of 1.73 against the row's 2 (port admittance, schematic, 2026-12-22). The osc bench feeds the level fixed 50 uA sources and prints 2.04 there, so the row high_mode_gain is met on the bench and not in the IP. The low mode kept its gain.

**Cause.** The secondary driver's mirror current passes its enable switch XSd, a 4 um PMOS whose gate sits at vss while its source sits on the diode node at about 0.6 V. With about 0.6 V of gate drive at ss it cannot pass the reference current. A fixed current source forces the current anyway by pulling ib_sec to -0.89 V, so the bench hides the drop. Fed by the bias block, ib_sec stops near ground and the tails carried 5.3 and 2.1 mA instead of 6.9 and 2.8 mA. The bias block's unit current is also lower at ss (47 uA against 53 uA at tt in the scratch runs), because its reference resistor is rppd at the wcs corner.

**Fix, tried and not landed yet.** XSd 16 um in four fingers with the bias block sinking 1.2 units for ib_sec gave 2.21 at ss (125 C) in scratch runs (2.10 with 1.1 units, 1.98 with one), but not at -40 C (below). The osc and chain benches must take the core, secondary and varactor biases from the bias block, as the driver bench already does, so that the row sees the IP's currents. That change moves every row of the osc bench and the fits, and it was tried together with the held-code attempt (osc-held-code-drift.md), which was not landed, so the switch and the benches are unchanged for now.

**Cold start.** A widened PMOS switch is not enough. With its gate at vss it only conducts while the diode node sits a threshold above vss, and at ss, -40 C, 1.14 V the node is at about 0.61 V against a threshold near 0.6 V. A DC run of the driver alone fed by an NMOS sink of 47 uA (ss, 1.14 V, schematic) left the sink's drain at 20 mV with the 4 um switch and 41 mV with the 16 um switch, so the sink was starved, while an NMOS switch of 4 um with its gate at en held it at 0.44 V. This matches the weak high mode found at ss, -40 C, 1.14 V in the held-code attempt (primary swing 72 mV). The switch must be an NMOS or a transmission gate.

**Shown by.** Row high_mode_gain of the osc bench at ss, once the bench is fed by the bias block.
