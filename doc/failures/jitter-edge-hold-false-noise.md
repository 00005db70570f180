# Jitter: held nodes gave false edge noise

**Failure.** The first edge-noise runs of the detector and divider gave 0.7 ps rms a reference edge, with more noise on the detector's inverters than their own devices can give. With that mended, one node of the CML prescaler showed a noise current of 0.78 nA/sqrt(Hz), as much as a 0.05 ohm resistor, and the divider reached 18 ps.

**Cause.** Two faults of the hold deck. The neighbours of the switching node were held only at DC, so the noise of the stage before was amplified onto it and counted twice. And the inner nodes of the kit's cells were held as well, so the 55 mohm head resistor inside each MIM capacitor sat between two held nodes.

**Fix.** Only nodes of the project's own cells are held, and every neighbour is held hard, so each node carries only its own devices' noise. The testbench's source resistors at the detector and divider inputs are held as well, because the reference is noiseless in the jitter row. The detector then gave 0.22 ps and the divider 0.31 ps a reference edge, both mostly from minimum-width TSPC stages with slews of 10 to 30 V/ns.

**Run.** Edge-noise decks of model/jitter.py at tt, trim 3, schematic.
