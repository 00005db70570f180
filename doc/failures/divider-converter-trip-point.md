# Divider: converter gain stage at a different trip point

**What failed.** The first CML-to-CMOS converter had an enable footer under its self-biased
input inverter only. Its output sat near 1.0 V with 0.2 V of ripple and never reached the TSPC
threshold at ss 125 C, 7.2 GHz input.

**Cause.** The footer weakened the pull-down of the input inverter, so its self-biased point lay
above the trip point of the plain inverter behind it, which then stayed on one side.

**Fix.** The footers were removed. The enable now opens the bias feedback with a series switch and
pulls the input high, so every inverter in the chain has the same ratio and trip point and the
stage draws no current when disabled.

**Run.** Divider chain transient at ss 125 C, 7.2 GHz, 0.3 V input (outside CI).
