# Varactor gate biases of 0.45 to 0.75 V leave the window untuned

**What failed.** With the slices biased at 0.45, 0.60 and 0.75 V, the high mode moved by 0.2 % across the tuning window (6.228 to 6.241 GHz at code 3) against a target of at least 3 %.

**Cause.** With source and drain on vtune and the bulk on vss, the back bias raises the threshold, and the capacitance step of sg13_lv_nmos lies at a gate-to-vtune voltage of about 0.5 V. For vtune between 0.35 and 0.85 V the gates sat below the step, in depletion.

**Fix.** The slice biases were raised to 0.75, 0.90 and 1.05 V, and each slice was widened to 56 um at 0.18 um length with a 26 um square coupling capacitor. The code-3 span is now 3.7 % in high mode and 3.1 % in low mode at the typical corner.

**Shown by.** Transients of the oscillator level at tt, code 3, vtune 0.35 and 0.85 V, in both modes.
