# Logic: the forwarded clock ran before lock

**Failure.** en_drv followed en_osc, so the forwarded-clock driver ran through the search, the lock wait and no_band, and forwarded a clock off frequency. On the former RTL the watch of every case counted 535 to 3143 reference edges with en_drv high and lock low.

**Cause.** The driver's enable was taken from the oscillator's, with no reference to lock.

**Fix.** en_drv is now the registered lock flag, so the driver starts with lock and stops at a loss of lock, in standby and in no_band. The watch of every case fails on any edge with en_drv high and lock low.

**Runs.** cocotb cases lock, search_time, hit_relock and post_close_step on a scratch copy of the tree with the former RTL (slow delay); the logic bench through `signoff sim signoff/regainclock.toml logic` with the new RTL.
