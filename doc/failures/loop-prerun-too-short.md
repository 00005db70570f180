# Loop: pre-run ended before the feedback edge it looks for

**Failure.** The ten-cycle run printed failing values in high mode although the oscillator ran and the divider toggled. The pre-run reported no feedback edge after the warm-up.

**Cause.** The pre-run stopped at 36 ns, while the reference is placed against the first feedback edge after 32.5 ns (the 30 ns warm-up plus half a reference period). With the divider released at 8 ns the feedback edges fell near 31.5 ns and 36.5 ns, so none lay in the 3.5 ns that was searched.

**Fix.** The pre-run now lasts 39 ns, which holds at least one whole reference period after 32.5 ns.

**Run.** benches/loop.py in high mode at tt with stand-ins for the filter and bias block.

**Later change.** The pre-run is no longer a run of its own. The ten-cycle transient stops after the 30 ns warm-up, the feedback edges so far place the reference and the detector release, and the same transient goes on (see the note on the loop's run time).
