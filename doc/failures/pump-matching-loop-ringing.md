# Pump: matching loop rang in lock

**Failure.** In the first lock transient at tt (trim 3, zero phase offset) the replica node and vrep oscillated with a period of about 12 ns and a growing amplitude, reaching 0.22 to 0.99 V on the replica node within 60 ns while vtune sat at 0.61 V.

**Cause.** The replica node sits between two current sources, so it is a second high-impedance pole inside the matching loop next to the dominant pole at the PMOS gates (about 7 pF with the source gates). The DC sweeps had not shown it.

**Fix.** An rppd resistor ties the replica node to vrep, which lowers the replica gain and moves its pole far above the loop's crossover. With 10 kohm the loop settled with the node within 7 mV of vrep. The value was later raised to 40 kohm, because the buffer offset across it is a matching error (see the note on trim-dependent mismatch), and the loop still settles at tt.

**Run.** Open-loop lock transient of the spur bench at tt, probing the replica node, vrep and the PMOS gate voltage.
