# Detector: reset pulse too long at slow corners

**Failure.** The up and down overlap in lock was 181.3 ps at tt, but the rows were judged at tt only. With the input buffers in place it was 182 ps at tt, 257 ps at ss (125 C, 1.14 V), 134 ps at ff (-40 C, 1.26 V) and 243 ps at slow-cold (ss, -40 C, 1.14 V), against 100 to 200 ps.

**Cause.** The pulse was made of gate delays alone, and two of them were slow. The NAND of the flop outputs fell through a 2 um stack into 7 um of gates (65 ps at tt), and the reset pulled aq low against the flop's 4 um output PMOS, which stayed on until ay was lifted through resb, one gate later (67 ps at tt, a ratioed fight that slows at ss). Gate delays spread by a factor of 1.9 from ff to ss, wider than the 2:1 window allows with any margin.

**Fix.** The gates were made fast: the NAND's stack is 4 um, the reset NAND's pull-up 6 um, and a 2 um PMOS on each flop lifts ay as soon as the pulse starts, so aq falls without a fight. That left 114 ps at tt, 84 ps at ff and 159 ps at ss. An rppd resistor of 1.1 kohm (w 1 um, l 4 um) between the NAND and the reset gates then adds about 30 ps at tt through the gates' own capacitance. Its delay follows the resistor and capacitor corners (0.80 to 1.23 of typical), which spread less than the gates. The pulse is now 142.5 ps at tt, 190.7 ps at ss, 109.5 ps at ff and 185.4 ps at slow-cold.

**Run.** Scratch transient of the detector with the pump, both inputs from 40 ps edges through 1 kohm and 5 fF, pump output held at 0.60 V, trim 3, at tt, ss, ff and slow-cold (schematic). The rows detector_reset_short and detector_reset_long now run at every corner, and detector_reset_long_slow_cold at the crossing.
