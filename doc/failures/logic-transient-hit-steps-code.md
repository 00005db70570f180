# Logic: a transient hit moved the loop to another code

**Failure.** With the loop locked and the oscillator 5 % fast for 0.5 us, loss of lock was flagged, and the loop did not relock within 6 us after the hit at any corner or mode (cocotb case hit_relock, on the former RTL). The design review had found relock after 11 to 22 us on a neighbouring code.

**Cause.** The reference-minus-feedback count was summed over every window since the loop closed and was never cleared. The hit left -5 to -10 half periods in the sum, so the lock condition (within 2 half periods) could not hold again, the lock time ran out and the sequencer stepped the code the way the hit had pointed.

**Fix.** The lock detector now keeps two sums. The slip, which the lock and loss checks read, starts at the first window spent wholly inside the phase window and is never cleared while locked, so a slow slip after a drift still adds up. The drift, which gives the direction of a step, starts when the loop closes, when lock is lost and when a lock wait is rearmed. Both restart at a loss of lock. At the end of a lock wait the code is stepped only while the phase is out of its window and the drift is not zero; otherwise the wait is rearmed. The lock wait fell from 2048 to 768 reference cycles (3.84 us) at the same time. The loop now relocks on the same code 2.16 to 3.44 us after the hit ends, at both delays of the window's cells and every corner's fit, and the drift_beyond_reach cases still step one code.

**Runs.** cocotb case hit_relock on a scratch copy of the tree with the former RTL (slow delay, tt, ss and ff); the logic bench through `signoff sim signoff/regainclock.toml logic` with the new RTL (198 cases, no failure).
