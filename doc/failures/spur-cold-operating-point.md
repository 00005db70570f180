# Spur bench: no operating point, or a wrong one, at -40 C

**Failure.** At ff (-40 C, 1.26 V) the spur bench's low-mode detector decks failed their
operating point: the bias block's bandgap HBT model returned NaN in gmin stepping, and source
stepping then failed inside the transient (clean-clone CI run of commit 0b211b4, 2026-12-23). With
`.option gminsteps=100` the ff run went through, but every window-end dwell run read a charge
slope far from the pump current (1168.7 uA at 0.60 V, -3975.6 uA at 0.35 V and 610.7 uA at
0.85 V, against 300 uA), the lock runs ended at vtune 0.688 V though the filter was preset to
0.60 V, and the decks at ss (125 C) then failed their operating point. The crossing row
detector_reset_long_slow_cold (ss, -40 C) never ran: first the bandgap, then, once the bias block
had left the decks, the pump's replica resistor stopped the operating point at tt and -40 C
("V(i1,c) voltage is greater than specified by vmax", gmin and source stepping failed, then
"Transient op failed, timestep too small"). The static pump deck, a DC sweep with the bias block
in it, took 200 CPU-seconds at ff in the model bench and had not ended after 5 minutes at ss and
-40 C.

**Cause.** Two circuits in one deck that are each hard to start at -40 C: the bandgap, whose HBT
model fails in gmin stepping, and the pump's replica buffer around its 40 kohm rppd. A run
that found an operating point by other stepping had not always found the right one: the ff
lock runs' vtune of 0.688 V and the garbled dwell slopes came from such a start.

**Fix.** The detector decks, the static pump deck and the model's reset deck run on sources at
the bias block's operating point (benches/spur.py, `pump_bias`, `bias_stand_in`): the block only
feeds the pump's reference in those decks, so its output current into the pump's diode is solved
once a trim in a plain op of the block, its loads and the pump at rest, and a current source from
vdd carries it, with a second one for the rest of the block's supply current, so that the
pump-current row still counts the block. The transient decks add `.option rshunt=1e10`, 0.1 nA a
volt on every node against the 300 uA pump; the static deck, which reads the pump's leakage in
nA, does not. A run at a row's own temperature, away from its corner's, measures only the
detector's overlap that detector_reset_long_slow_cold judges.

**Runs** (signoff sim, schematic, 2026-12-23). tt: every figure as before to 0.01 ps and 0.01 dB
(offset 7.59 ps, spur_high -76.82 dBc, pump current 1.210 mA). ff: every row met, spur_high
-78.38 dBc, zero-charge offset 3.83 ps (window ends now measured, -1.17 to 3.83 ps), overlap
108.6 ps, lock vtune 0.600 V, mismatch 0.954 % and leakage 0.153 nA as with the block in the
static deck. ss: as before (offset 20.99 ps, missed). ss at -40 C: overlap 184.9 ps against 200 ps,
7.7 CPU-minutes.
