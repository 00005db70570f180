# Divider: slow fb edge offsets the detector

**Failure.** The divider's output gate, a NAND2 of 1.5 um devices fed by input gates of 0.6 um,
gave fb a 143 ps rise (10 to 90 %) at the detector in the loop bench, against 50 ps at the
reference pin. The detector's TSPC flops timed that edge about 45 ps late, which moved the loop's
zero-charge point by as much (loop-model-ten-cycle-gain.md). Into the divider bench's 10 fF
detector load and the mux's 5 fF wire, the rise was 106 ps at tt.

**Cause.** The rising fb edge is made by one output PMOS, turned on by the stacked pull-down of
an input NAND2. Both were minimum-size logic sized for 400 MHz. Widening the output gate alone
gains little, because the small input gate then sets the edge.

**Fix.** The output gate has 8 um pull-ups and 6 um stacked pull-downs (two fingers each), and
the input gates have 2 um pull-ups and 3 um stacked pull-downs, a fanout of about four into the
output gate. The rise is now 44 ps at tt and 52 ps at slow-cold in the divider bench.

The sizes were chosen with a scratch deck of the last two TSPC stages and the three muxes,
clocked at 1.6 GHz through 50 ohm, each fb loaded with 10 fF. Its high-mode fb rise is listed
below.

| Input gates (p/n) | Output gate (p/n) | tt | ss, -40 C, 1.14 V | ss |
|---|---|---|---|---|
| 0.6/0.6 um | 1.5/1.5 um | 106.2 ps | 129.9 ps | |
| 1.5/1.5 um | 6/5 um | 56.6 ps | 66.1 ps | 78.4 ps |
| 1.5/1.5 um | 8/6 um | 57.3 ps | | |
| 2/2 um | 8/6 um | 50.7 ps | 58.9 ps | 70.2 ps |
| 2.5/2.5 um | 10/8 um | 49.6 ps | | |
| 2/3 um | 8/6 um | 44.4 ps | 51.6 ps | 61.5 ps |

The divider bench then printed the figures below (fb rise and fall, 10 to 90 %, and supply
current).

| Run | High rise | High fall | Low rise | Low fall | High current | Low current |
|---|---|---|---|---|---|---|
| tt, before | 106.3 ps | 85.2 ps | 97.5 ps | 84.7 ps | 2.533 mA | 1.589 mA |
| tt | 44.5 ps | 46.6 ps | 39.3 ps | 51.8 ps | 2.572 mA | 1.601 mA |
| ss, -40 C, 1.14 V | 51.6 ps | 56.5 ps | 46.6 ps | 61.5 ps | 2.099 mA | 1.343 mA |
| ss | 61.6 ps | 65.3 ps | 54.5 ps | 72.5 ps | 2.165 mA | 1.382 mA |
| ff | 33.4 ps | 35.6 ps | 29.3 ps | 39.3 ps | 2.972 mA | 1.842 mA |
| ff, 125 C, 1.14 V | 45.7 ps | 50.8 ps | 39.9 ps | 56.0 ps | 2.713 mA | 1.707 mA |

The same scratch deck with fb driving the detector as it is drawn today (inputs not buffered)
and the top level's 5 fF of wire gave a rise of 143.8 ps with the old gates, as in the loop
bench, and 51.3 ps (fall 52.5 ps) with the new ones, at tt. The current rows are judged at tt. The divider's delay from its input to fb fell from 825 to
747 ps in high mode at tt.

**Run.** `signoff sim signoff/regainclock.toml divider` at tt, ss and ff, with the crossing rows
in the same runs, schematic; the sizing deck with ngspice outside CI.
