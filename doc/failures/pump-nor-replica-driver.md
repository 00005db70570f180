# Pump: replica switch gate from a NOR

**Failure.** With both output switches behind an inverter from their replica gates, and the up replica gate still driven by NOR(upb, enb), the up side fell 24 ps short of the down side at tt (net -5.6 fC a period at zero phase error). Widening the NOR's PMOS stack to 16 um overshot to +6 fC and moved the replica edge by only 1 ps.

**Cause.** The NOR's series pull-up lifted the up replica gate 88 ps after upb fell, 30 ps after the down replica gate moved. In that gap both up switches were off and the PMOS source node rose to 1.03 V, close to the edge of saturation. A wider stack loaded the detector's upb buffer as much as it gained.

**Fix.** The NOR was dropped. The up side now starts from NAND(up, en) like the down side, as described in the note on the output switch drivers.

**Run.** Scratch transients of detector, pump and bias at tt with 0 V meters in series with every switch.
