# Drawn blocks: the simulated netlist needed itself to be made

**Failure.** With `extracted = "build/layout/{cell}.spice"` in a drawn block's configuration,
`signoff extract signoff/sec_driver.toml sec_driver` stopped with "there is no file
build/layout/sec_driver.spice", and pex failed the same way. A netlist seeded by hand from Magic's
flat output in the extract work folder then stopped the high-mode AC bench at code 7, vtune 0.35 V,
with a singular matrix at a node of XRgp, because that raw file gives every rppd segment's body a
node of its own, joined to the rest by capacitors alone.

**Cause.** Where `extracted` is set, signoff reads the project's netlist in place of its own
extraction, so the step that makes that netlist (Magic's netlist through layout/fingers.py) needed
it to exist first, and once it existed a changed layout was never extracted into it again.

**Fix.** The path is a configuration variable, `merged`, and `make drawn` runs
`signoff extract signoff/CELL.toml CELL -D merged=`, which writes Magic's own netlist (the rppd
bodies on vss) to build/extracted/, before layout/fingers.py writes build/layout/CELL.spice. The
hand-seeded file was dropped.
