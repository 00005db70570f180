# Logic: feedback counts came out in whole periods only

**Failure.** With fb a free clock 3 % above the reference, the 64-cycle counts of the band search read 130 half periods against 131.84, and with fb 1 % below they read 128 against 126.72. Every count was even, so the count was good to one whole period (0.78 % at 256 cycles) and not to half a period.

**Cause.** The counter had one counter on each edge of fb, but both were read by a snapshot taken on the rising edge when the mark had crossed. A snapshot on the rising edge always holds an even number of edges, so the falling-edge counter added nothing.

**Fix.** Each edge now has its own two-flop synchroniser for the mark, its own snapshot of its own count and its own done toggle back to the reference domain, which waits for both. The rising and falling captures sit half a period apart, so the sum of the two differences counts half periods to within one. The next run of the fb_offset cases read every count within one half period of the expected value.

**Run.** cocotb cases fb_offset (fb at +3 % and -1 %) at tt, on a development fit file outside the project.
