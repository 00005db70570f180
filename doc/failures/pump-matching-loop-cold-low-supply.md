# Pump: matching loop oscillated and started slowly when slow and cold

**Failure.** With slow devices at -40 C and 1.14 V the pump, enabled and idle on the bias
block, held a standing oscillation of about 56 ns period: 475 mV peak-to-peak on vgp or vrep
(spur bench's idle run, 1.5 to 2 us after en). Scratch runs of the same deck swung 64 mV at tt
and 38 mV at ff (-40 C, 1.26 V). After en rose the pump's charge a period took 27 reference periods to
come within 10 % of its settled value at ss (125 C), and at ss, -40 C and 1.14 V it had not
settled after 60, starting with a net down charge. The high-mode loop with detector, pump,
filter and bias block as transistors, started in lock at ss, -40 C and 1.14 V, showed 38.5 ps
of phase error in the tail of the run, against 20 ps. None of the earlier benches watched the
pump idle, from its enable, or in a locked run at that crossing.

**Cause.** Two faults of the pump. Each trim group's PMOS gate was passed from vgp through a
PMOS switch whose gate sat at 0 V. At ss and -40 C vgp is about 0.57 V, so that switch had
about its threshold of gate drive, and its resistance with the sources' gates put a pole
near 2 MHz inside the matching loop (about 20 MHz at tt). The loop's phase margin was -12 deg
at ss and -40 C and 8 deg at tt (AC runs with the loop broken at the amplifier's vx inputs,
trim 2). The other fault: in standby vgp was parked at vdd and every source was off, so after
each enable the amplifier's 20 uA had to slew vgp down 0.5 to 0.8 V before the up sources
delivered their current.

**Fix.** The PMOS sources' gates sit on vgp directly, and a group is switched by a PMOS in
series with its source (64 um a unit, so that its drop does not take the sources' headroom at
the window top) and by the NMOS pass on its sink gate, both set by the trim bit alone. The
sources run in standby, steered into vrep, so the matching loop holds vgp and the current is
there from the first pulse. vgp carries 16 pF. The loop's phase margin is now 55 deg or more
at trims 0, 2 and 7 over tt, ss, ff and the crossings (ss and tt at -40 C, ff at -40 C and
1.14 V, ff at 125 C and 1.14 V, and ss at -40 C with bcs passives).

In the clean-clone CI run of commit ebbd76f (schematic) the idle swing was 0.0003, 0.0045 and
0.0005 mV at tt, ss and ff and 0.0002 mV at ss, -40 C and 1.14 V, the charge a period was within
10 % from the first period at every corner and at that crossing, and the locked run's tail read
13.8 ps there. The zero-charge offset at ss read 20.39 ps (20.99 ps before), pump_mismatch 0.73,
1.03 and 0.94 %, and pump_leakage 1.21 nA at ss.

**Attempts on the way.** The spur bench's zero-charge offset at ss was the figure that
decided the last two steps (low mode, trim 2, sweeps about the pins' guess, scratch runs of
the spur bench's decks, schematic):

| Pump | Offset at vtune 0.35 / 0.60 / 0.85 V |
|---|---|
| Before, pass switches on the PMOS gates | -9.65 / 5.83 / 22.26 ps |
| Gates on vgp, 8 um series switch a unit, 4 pF | -9.10 / 6.15 / 26.17 ps |
| Same with 16 pF | -8.51 / 7.91 / 24.88 ps |
| 32 um series switch a unit, 16 pF | -10.07 / 5.21 / 21.35 ps |
| 64 um series switch a unit, 16 pF (landed) | -10.30 / 4.79 / 20.73 ps |

A 5 uA amplifier tail in place of 20 uA gave more phase margin, but at ss (125 C) vx stayed
21 mV short of out at the window top and the mismatch rose to 2.97 %, so the tails stayed at
20 uA and the margin came from the capacitor.

**Runs.** The failure's figures are from `signoff sim signoff/regainclock.toml spur --corner ss`
with the old pump (the idle and start runs and the locked run are in the spur bench), and from
scratch runs for tt and ff. The margins are scratch AC runs of the pump on the bias block.
