# Flow: a string dont_touch attribute stopped the flow at its first step

**Failure.** With `(* keep, dont_touch = "true" *)` on the two delay cells in rtl/phase_window.sv, the flow stopped in its first OpenROAD step with "Error: synth_odb.tcl, 4 stoi", and the flow bench printed no figure.

**Cause.** Yosys writes the attribute into the netlist as given, and OpenROAD's Verilog reader converts a dont_touch value to an integer while linking, which fails on the string "true". An integer value is accepted, and `keep` is ignored by the reader.

**Fix.** The cells carry `(* keep *)` alone, which keeps them through Yosys, and flow/keep.tcl marks them dont_touch in the database right after synthesis. With that line the flow bench routed the logic and printed all six figures.

**Run.** ORFS synthesis of a copy of rtl/ with each spelling of the attribute (the string stopped the flow, `(* keep *)` and `(* keep, dont_touch = 1 *)` both linked), then the flow bench on the copy with `(* keep *)`.
