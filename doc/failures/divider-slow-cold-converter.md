# Divider: high mode stops at slow and cold

**What failed.** At ss devices, -40 C and 1.14 V (res and cap wcs), the divider bench gave no
feedback edge in high mode (6.56 GHz) and none in the 7.0 GHz prescaler case, while the prescaler
still gave 0.45 V of swing.

**Cause.** The converter's self-biased inverters carried 8 uA at their trip point there (47 uA at
tt), because the two thresholds add up to nearly the supply, so each had a gain below 1 at 3.5 GHz.
NMOS input stages with resistor loads and other inverter sizes did not help.

**Fix.** Two split-bias gain stages now precede the output inverters. Each PMOS gate is biased from
a mirror of a 10 kohm reference and each NMOS gate is self-biased from its stage output, so a stage
carries 97 uA at slow-cold and 144 uA at tt. The high ratio is 32.0018 at slow-cold.

**Run.** The divider bench at the ss corner moved to -40 C (`signoff sim signoff/regainclock.toml
divider --corner ss --at temp=-40`, outside CI).
