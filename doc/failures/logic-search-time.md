# Logic: the band search took more than 3 us

**Failure.** The band search took 3.84 to 4.10 us in the search_time cases (targets at the middle of codes 0, 3 and 7 in high mode and 1.5 and 5 codes in low mode, at every corner's fit), against 3 us. Three 64-cycle steps and two 256-cycle counts make about 3.9 us, and the two-step walk could add 2.7 us more.

**Cause.** The final pair was counted over 256 reference cycles, twice the length that a nearest-code decision needs, and a walk started whenever the neighbour's count sat on the same side of the target as the first, including a count exactly at the target.

**Fix.** The final pair is now counted over 144 reference cycles in feedback half periods, one count being 0.35 %. A count never reads more than one half period from its true value, so a code at or above the target never reads below the target count, and the binary steps leave the search at most one code off. A long count exactly at the target ends the search on that code, and counts that equal the target count as a bracket, so the walk only starts when the pair truly lies on one side. The count is 144 and not the 128 cycles of the plan, because the held-code margin of the oscillator subtracts one count of it: at 128 cycles (0.39 %) the margin at ff in the run of commit 793c117 would fall from 0.19 % to -0.003 %. The search now takes 1.97 to 2.88 us, no case walks, and every search of every case is checked against 3 us.

**Runs.** cocotb cases search_time on a scratch copy of the tree with the former RTL (slow delay); the logic bench through `signoff sim signoff/regainclock.toml logic` with the new RTL.
