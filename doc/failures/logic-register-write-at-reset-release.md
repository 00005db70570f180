# Logic: a register write just after reset was lost

**Failure.** Once the reference domain's reset was released through a synchroniser, every low-mode case failed at its first check (hi still high), because the write of the control register one cycle after rst_n rose found the registers still in reset.

**Cause.** The reference-domain flops, the registers among them, now leave reset on the second reference edge after rst_n rises (two edges after a release that coincides with an edge). A write in those cycles is ignored.

**Fix.** The registers stay on the synchronised reset, as every other reference-domain flop does, so that a release near a reference edge can't leave some of them in reset. Writes must wait three reference cycles after rst_n rises, and the cases now do.

**Run.** The logic bench at both delays of the window's cells (scratch run folder), before and after the cases waited.
