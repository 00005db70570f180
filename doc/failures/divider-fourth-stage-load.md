# Divider: alternating feedback periods in low mode

**What failed.** The divider bench at tt gave low-mode periods of 16.013 and 15.986 input
periods in turn, outside the 0.01 tolerance, although the average was 16.

**Cause.** In low mode the fourth TSPC stage kept toggling on q3 although the mux did not use
it. Its clock-input load depends on its state, so every other q3 edge, and so every other fb
edge, moved by about 4 ps.

**Fix.** The fourth stage is clocked through a second div_mux that passes q3 in high mode and
holds the clock low in low mode. q3 now sees a fixed load, and low mode saves the stage's power.
The low-mode ratio is 15.9999 at tt.

**Run.** benches/divider.sp through the signoff sim command at tt.
