# Flow: the clock tree refused the kept delay cells

**Failure.** With both delay cells of the phase window marked dont_touch after synthesis, the stock flow stopped in clock tree synthesis with ODB-0370 ("Attempt to disconnect term A of dont_touch instance window.fb_delay").

**Cause.** The delay cells take ref_clk and fb at their inputs, so they are sinks of the two trees. The tree builder moves each sink onto its own buffers, and a dont_touch instance refuses any change to its connections, including that one.

**Fix.** The mark is lifted just before the tree is built (PRE_CTS_TCL) and set again right after it (POST_CTS_TCL), ahead of every timing repair. The tree builder removes no cell, and global placement, which removes buffers, runs before it with the mark in place. The next run routed with both cells present in the routed database.

**Run.** `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk route` in build/flow, then the flow bench on the same RTL.
