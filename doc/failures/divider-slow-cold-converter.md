# Divider: high mode stops at slow and cold (open)

**What failed.** At the crossing of ss devices, -40 C and 1.14 V (res and cap wcs), the divider
bench gives no feedback edge in high mode (6.56 GHz) and none in the 7.0 GHz prescaler case. Low
mode and the 3.0 GHz case still divide exactly. The chain works up to about 5 GHz of input there.
The CI corners and the other crossings run cleanly (fast and hot at 1.14 V, and ss or ff devices
with the opposite passives).

**Cause.** The CML prescaler still gives 0.45 V of swing at 7.0 GHz, and the first TSPC stage
toggles at 3.6 GHz when its clock has 40 ps edges. The converter is the block that stops. At that
crossing its self-biased inverters carry 8 uA at their trip point (30 uA at ss 125 C, 47 uA at
tt), because the two thresholds add up to nearly the supply. Each inverter then has a gain below 1
at 3.5 GHz.

**Tried.** A resistor-loaded NMOS input stage (swing at the first node from 0.44 to 0.5 V), a
second NMOS stage, other inverter ratios and sizes, and a self-biased output inverter. None gave a
clock that the first TSPC stage follows at 3.5 GHz.

**Status.** Listed, not mended. A converter whose output devices get separate NMOS and PMOS gate
biases, or a current-biased differential stage with a latching load, is the next step.

**Run.** benches/divider.sp by hand with mos_ss, res_wcs, cap_wcs, -40 C, 1.14 V (outside CI).
