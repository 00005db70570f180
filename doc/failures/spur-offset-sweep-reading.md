# Spur bench: swept zero-charge offset read off the locked one

**Failure.** The first offset runs moved the reference by a different error in every period (-10 to +10 ps) and fitted a line to the charge of each period. In high mode at tt (trim 2, vtune 0.60 V, the divider's 143 ps fb edge) that line crossed zero at -21.6 ps, while a run held at -21.5 ps still took -0.75 fC a period, so the loop's own zero lay at -19.5 ps. The first edge of each run also landed 4 ps off the placement.

**Cause.** Three effects. The charge of the period after a step still carries part of the step (0.2 fC after 4 ps at tt). The charge rises faster with the error on one side of the point where the two inputs cross inside the detector (0.38 fC/ps) than on the other (0.33 fC/ps), so a line through points on one side extrapolates past the zero. And the divider's first TSPC edge after reset comes about 4 ps before the later ones.

**Fix.** The error dwells at two values 10 ps apart, and each is read in the second period of its dwell. Mid-window a dwell run about a first guess places the lock search, whose run, held at one error, gives the offset there. The dwell runs at 0.35 and 0.85 V are centred on that offset, so they straddle their own zero within a few ps. The fb and reference edges are placed from the second edge of a short run of the divider stage and the pin. At tt the two methods then agree: -19.8 ps from the lock run at 0.60 V against -19.5 ps from the held runs.

**Run.** Scratch runs of the spur bench's detector deck at tt (schematic), swept and held, with the per-period charge integrated on the simulator's own time points.
