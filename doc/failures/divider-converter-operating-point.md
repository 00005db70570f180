# Divider: converter clock resting at a rail stops the operating point

**What failed.** With the split-bias stages driving the output inverter directly, the divider
bench found no operating point at slow-cold (gmin and source stepping both failed) when the clock
rested high. A clock resting low failed the same way in a deck whose TSPC stage is not reset.

**Cause.** The split-bias stages rest at 0.68 to 0.77 V, away from the inverter trip point, so the
clock rested at a rail, where a TSPC stage clocked low leaves its output floating. The case of the
clock resting high was not traced further. The old converter rested near mid-supply.

**Fix.** The output inverters are AC-coupled and self-biased, so the clock rests near mid-supply
and its duty cycle is 0.53 to 0.56 at every corner. A divider started with en low and rst low
still finds no operating point at slow-cold, so a standby deck must hold rst high.

**Run.** Divider bench at slow-cold, and a prescaler, converter and TSPC deck (outside CI).
