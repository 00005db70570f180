# Extracted fingers simulated one by one

## Seen
Magic's extraction of the drawn bank (signoff extract, 2026-12-24) gives every gate finger as a
device of its own: 190 devices for the bank's 9. In an AC run of the bank alone at tt
(benches/bank_step.py's deck) code 0 read 326.3 fF on that netlist and 314.6 fF on the same
netlist with the fingers merged, while code 7 read 444.5 fF on both. A 26-finger off switch
(bit 0, drain at 1.2 V, gate, source and body at 0 V) reads 30.7 fF as 26 one-finger devices and
20.7 fF as one device of ng = 26 with the same summed areas and perimeters, which is also what
the kit's subcircuit gives from its own multi-finger geometry (pre_layout = 0). The perimeters are
not the cause: one-finger devices with only the isolation edge in pd read 30.5 fF.

## Cause
The kit's PSP model takes a multi-finger device with its finger count; a lone finger is modelled
as a device of its own, with the edges of an isolated device. The kit's own netlist convention
(ng with summed as, ad, ps, pd) is the one its model was fitted for. A tail of 560 fingers would
also cost 560 PSP devices in every oscillator and loop run.

## Fix
layout/fingers.py merges fingers of the same model, length, finger width, gate, body and
source/drain pair into one device with ng fingers and summed areas and perimeters; wiring
capacitors pass through unchanged. `make drawn` writes build/layout/CELL.spice from Magic's
netlist, and the configurations simulate it (`extracted`), which signoff matches against the
schematic like its own extraction.

# Gate-to-contact capacitance dropped twice over

## Seen
With the drawn secondary driver the high resonance of the passive tank sat at 6.917 GHz against
6.613 GHz on the schematic (code 0, vtune 0.35 V, tt, sec_gain's AC runs), although the drawn
driver adds 88 fF of wiring on each of dp and dn. At 6.5 GHz the driver alone showed 295 fF
between dp and dn against 367 fF on the schematic. One 320 um, 80-finger PMOS of the pair reads
166.6 fF at its drain with the kit's default pre_layout=1 and 124.1 fF with Magic's pre_layout=0,
whatever its areas and perimeters.

## Cause
pre_layout=0 shortens the model's overlap length (lov by 9 nm for the PMOS, 8.85 nm for the NMOS)
and its charge length, on the ground that the extraction gives the gate-to-contact and
gate-to-strip capacitance. Magic's rules for this kit give 0.024 fF between a 4 um gate finger and
its drain strip, about 0.006 fF/um, where the model's estimate is about 0.13 fF/um.

## Fix
layout/fingers.py writes pre_layout=1 on every merged device, so the model keeps its estimate
within the device and Magic adds the wiring. The small part of the same capacitance that Magic
does find is then counted twice, about 5 % of it.
