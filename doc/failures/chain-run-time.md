# Chain bench: past half of its 10-minute limit

**Failure.** The chain bench ran both modes in one 30 ns transient, and took over 10 minutes at
tt and ss in a whole CI run on a slower 8-core machine, where about 16 simulations share the
cores. A bench must end within half of its limit there. On this machine it took 7.4 wall minutes
and 7.2 CPU minutes at tt, beside one other simulation.

**Cause.** The run held two oscillators with their bias blocks, two dividers and two drivers in
one matrix, and its time step, about 2 ps, is set by the faster of the two. The transient also
ran much longer than its rows need. The tanks reach full swing within 2 ns. The divider's delay
then drifts while the converter's AC-coupled bias points and the tank amplitude settle, and a
ratio period read against the oscillator is off by as much. The period that starts after 11 ns
is within 0.005 of the ratio at every corner. The table below gives the worse mode's figures
from scratch runs of the chain deck with the divider released at 0.3 ns.

| Period starts | tt | ss | ff |
|---|---|---|---|
| about 6 ns | 16.0109 | 16.0126 | 32.0068 |
| about 9 ns | 16.0057 | 16.0077 | 32.0034 |
| about 11 ns | 16.0034 | 16.0042 | 32.0020 |

**Fix.** The reset is released at 1 ns, and the two ratio periods start on the first rising and
the first falling fb edge after 10.5 ns. They overlap, so both end by 21 ns wherever the edges
fall, and the transient stops there. The swing is taken over 17 to 21 ns, where it reads about
0.5 % above its value at 26 to 30 ns because the tank amplitude still falls slowly. Each mode is
now its own run of the same deck, chosen by the parameter high in the rows' at, so signoff runs
the two side by side and each run holds half of the devices.

| Bench run (schematic, `signoff sim -j 2`) | Corner | Bench wall | CPU, both runs |
|---|---|---|---|
| both modes, 30 ns | tt | 7.4 min | 7.2 min |
| both modes, 21 ns | tt | 5.6 min | 5.5 min |
| one mode a run, 21 ns (high 2.4 min, low 1.5 min) | tt | 2.4 min | 3.8 min |
| one mode a run, 21 ns | ss | 1.9 min | 3.1 min |
| one mode a run, 21 ns (high 2.2 min, low 1.6 min) | ff | 2.2 min | 3.5 min |

The first two runs went side by side. The rows read as follows in the split runs.

| Row | tt | ss | ff |
|---|---|---|---|
| chain_swing_high | 639.7 mV | 504.9 mV | 663.3 mV |
| chain_swing_low | 696.2 mV | 670.3 mV | 692.9 mV |
| chain_divide_high | 32.0023 | 32.0028 | 32.0019 |
| chain_divide_low | 16.0030 | 16.0037 | 16.0015 |

**Run.** `signoff sim signoff/regainclock.toml chain` at tt, ss and ff, timed with GNU time, on
the shared 8-core machine with a load average of 10 to 20.
