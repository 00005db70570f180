# Loop: settling run too short for the slow tail

**Failure.** The settling run in high mode at tt was cut from 3 us to 1 us with the last 0.4 us judged, because the first runs had locked within 20 ps by 0.3 us. With the revised pump and the loop bench's own oscillator fit, the phase error was still 27 ps at 1 us, and lock_high read 2500 ps (the failing value, since lock came inside the judged tail). A 1.5 us run with the last 0.5 us judged entered the 20 ps band only at 1.09 us.

**Cause.** After the 1 ns step the error overshoots to about +160 ps at 0.25 us and then decays with a time constant of about 0.6 us, the slow pole that sits near the filter zero (R1 C1 = 400 ns). It decays toward the detector and pump's static offset, about 14 ps at tt in that run, and not toward zero. The edge-by-edge model with the same pump, filter and oscillator gives the same shape (settle_agreement_pct 6.3 %), so the tail belongs to the loop and not to the bench.

**Fix.** The settling run lasts 2.5 us, and lock_high and lock_low are the largest error over the last 0.5 us. The bench also prints lock_time_ns, the first reference edge after which the error stays within 20 ps, and prints the failing value when that edge lies inside the judged tail. The behavioural oscillator loads vtune with the varactor capacitance measured at the corner (1.65 pF at tt and 0.60 V) in place of the 0.6 pF estimate.

With a 2 us run, lock_high read 4.2 ps at tt (lock at 392 ns, after a later varactor revision), 3.8 ps at ss and 3.2 ps at ff, and lock_low read 19.85 ps at tt with lock at 1497 ns. The low-mode margin is thin because the error is still falling toward the static offset when the judged tail begins, so a smaller detector and pump offset, or a longer run, is needed for margin. In low mode at ss the 2 us run locked only at 1657 ns and lock_low read the failing value. Its error was 37 ps at 1.5 us and 9.8 ps at 2 us, still falling by about a fifth every 0.1 us, which is why the run was lengthened to 2.5 us. The 2.5 us run has not been simulated yet.

**Run.** loop_high at tt through `signoff sim` with 1 us, 1.5 us and 2 us settling runs, loop_high at ss and ff and loop_low at tt and ss with 2 us, and the edge-by-edge model replaying the 1.5 us run.
