# Loop: behavioural oscillator fitted away from the whole IP

**Failure.** The transistor oscillator in the whole IP ran 0.63 % away from the behavioural oscillator's fit at the fit's lock point at ff, and 0.10 to 0.12 % at tt. The ten transistor cycles then needed a second pre-run from a corrected vtune, and free_run_pct missed its 0.5 % budget at ff.

**Cause.** The fit came from the oscillator bench's deck, which differs from the pll level in two ways that move the frequency.

1. Bias. The bench feeds the core and the secondary driver from ideal 50 uA sources and the varactor gates and vsec from ideal fractions of vdd. In the pll level they come from the bias block, whose reference is 0.30 V (a quarter of vdd) over an rppd resistor. At ff (1.26 V, rppd bcs) that reference gives about 17 % more current, and the tank amplitude and frequency move with it. At ff, code 3 and vtune 0.60 V, the bench deck gave 6.4336 GHz and the same deck on the bias block 6.4038 GHz (-0.46 %). Adding the divider and the driver as loads on the tank buffer moved it by a further 0.004 % only.
2. vtune ripple. The varactor channels put a current at twice the carrier onto vtune. In the pll level vtune is held only by C3 (0.5 pF) and the wire, and it carried about 20 mV peak at tt, while the ideal vtune source of the bench deck shorts it. With the bias block alone in the fit deck, the whole IP still ran 0.124 % slow at tt.

**Fix.** The loop bench fits its own oscillator deck: the oscillator level on the bias block, with vtune fed through the loop filter from an ideal source at the pump output, and the diodes of the divider, pump and driver on their bias lines. The oscillator bench keeps its own deck for the band rows. With both changes the whole IP ran 0.028 % from the fit's lock point at tt (code 3, 0.598 V) and 0.023 % at ff (code 4, 0.632 V), inside the 0.05 % that the ten cycles accept as a start in lock, so one pre-run serves.

**Run.** Scratch transients of the oscillator level at ff and tt, code 3, vtune 0.60 V, with ideal and bias-block biases and with the divider and driver added. loop_high at tt through `signoff sim`, before and after the change, and loop_high at ff after it.
