# Pump: output switch drivers stretched the up pulse

**Failure.** Fed with two clocks of equal phase at tt (trim 2, out held at 0.6 V), the up output switch passed charge for 191 ps of its own current and the down output switch for 141 ps, so 13.3 fC a period went into the filter. The spur bench found the zero-charge offset at -47 ps (tt), -59 ps (ss) and -35 ps (ff).

**Cause.** The detector pulses were equal within 1 ps at the pump inputs, so the loss was in the drivers. The up output switch was driven straight from NAND(up, en), which widened its window by 19 ps. The down output switch was driven from NOR(dnb, enb), whose series PMOS pull-up took about 100 ps to lift gdo. The NMOS switch conducts only once gdo is about 0.4 V above its source (0.37 V), so the down window lost about 33 ps. Its replica switch also came back on 23 ps after the output switch had opened, and the source node fell to 0.18 V.

**Fix.** Both sides now start from the same NAND of their detector output and en, and each turns its replica switch ahead of its output switch. Up runs NAND, inverter (replica gate), inverter (output gate), and down runs NAND (replica gate), inverter (output gate). The pull-up of the up output inverter (14 um) and the pull-down of the down output inverter (2 um) set the last few picoseconds. With the filter in place the net charge at zero phase error is -0.09 fC a period at tt, -0.94 fC at ss and -0.16 fC at ff (trim 2), and 1.26 fC at ff with trim 3, within 5 ps of pump current. The ff figures still carried the ringing of the matching loop described in the note on the fast cold corner.

**Run.** Scratch transients of detector, pump, bias and filter at zero phase error at tt, ss and ff, with 0 V meters in series with every output and replica switch.
