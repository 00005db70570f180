# Pump: steering switch drivers too slow for the detector pulse

**Failure.** At zero phase offset the pump delivered a net 30 to 40 fC a period at tt, about 100 ps of pump current, and vtune drifted by 28 mV in 60 ns.

**Cause.** The NAND and NOR gates that take en into the switch drive were 2 um wide and took about 120 ps to swing the gates of the steering switches, inside a detector pulse of about 160 ps. The down switch barely opened before the reset came.

**Fix.** The NAND gates now have 6 um NMOS stacks and the NOR gates 8 um PMOS stacks, the NMOS switches were shortened to 0.15 um at half the width, and the detector output buffers were doubled to carry the larger gates. The net charge at zero offset fell to about 19 fC, and the remaining offset is taken up by the static phase offset that the bench finds.

**Run.** Open-loop lock transient of the spur bench at tt, probing the switch gates, the source drains and the meter current.
