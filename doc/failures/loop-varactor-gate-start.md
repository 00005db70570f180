# Loop bench: the varactor gates' start-up step carried into the ten cycles

**Failure.** model_agreement_low missed at every corner of the clean-clone CI run of commit 5d69bbc
(73.06 % at tt, 22.74 % at ss, 92.08 % at ff): the transistors corrected 35.88 % of the 50 ps step
in ten cycles at tt where the model corrected 58.08 %, while the settling run agreed within 2.1 to
15.4 %. In that run at tt (low mode, code 2, trim 2) vtune rose by 10 mV in the first four cycles
and then stayed near 566.7 mV, yet the tank's frequency fell from 3.2015 to 3.2005 GHz over the
last five cycles.

**Cause.** The oscillator's own start, not the loop. Each varactor gate is AC-coupled to its
winding through 1.5 pF and fed from its tap through 100 kohm, a time constant near 150 ns. When
the oscillation builds up, the winding's common mode falls (by 60.6 mV on the primary in low mode
at tt), the gates fall with it and then creep back to their taps. Scratch runs of the loop bench's
fit deck (low mode, tt, code 2, vtune 0.554 V, bias block on sources, 2026-12-24):

- held vtune: 3.2002 GHz at 27 ns, 3.1973 GHz at 87 ns, a fall of 0.05 MHz a nanosecond that is
  20 ps of phase over the ten cycles; the primary gates rose 12.5 mV from 30 to 83 ns, and no
  other node moved more than 18 mV (the secondary driver's and the tank buffer's coupled gates,
  time constants near 15 ns);
- a 10 mV vtune step at 30 ns moved the frequency by 2.2 MHz within one 2.5 ns window and held
  it, so the tuning path itself has no slow tail in low mode;
- the twelve gates started by .ic at their taps plus the 52 mV that they fall: 3.1893 GHz at 30 ns
  and 3.1891 GHz at 85 ns, a drift 14 times smaller, and the settled frequency lies 0.34 % below
  what the 36 ns fit run had read.

The earlier attempt of doc/failures/loop-model-ten-cycle-gain.md set the gates at their taps,
where the start-up moves them off again; they must start above their taps by the fall.

**Fix.** The loop bench measures each winding's common-mode fall in its code search run at mid
window (window average less the operating point), and every later fit run and the transistor run
start the twelve gates at their tap plus that fall (`gate_conditions`). In the transistor deck the
taps are held by .ic as well: through their 0.8 Mohm and 20 pF filters the operating point would
otherwise settle about 58 mV high between the string and the gates, and the first try read the
pre-run 0.054 % slow for it. The ten cycles then showed the loop's own shape in low mode (vtune up
by 10.6 mV and back). Since the faster creep of the first 30 ns (the core's tail line and the
coupled gates near 10 to 15 ns) was still running in the pre-run, the drift that the correction
takes out is now the period that the pre-run's last three spacings settle toward
(`lock.settled_period`), not their median.

**Runs** (`signoff sim signoff/regainclock.toml loop_MODE --corner C`, schematic, 2026-12-24):

| mode, corner | agreement before | after | transistors / model correction after |
|---|---|---|---|
| low, tt | 73.06 % (CI run of 5d69bbc) | 9.37 % | 69.09 / 61.38 % |
| low, ss | 22.74 % | 11.10 % | 57.25 / 48.82 % |
| high, tt | 17.08 % | 20.00 % | 77.32 / 63.48 % |
| high, ss | 28.53 % | 4.12 % | 49.82 / 46.57 % |

The ff runs are in signoff/pending and the closing note. In high mode at tt the first pre-run read
the feedback 0.0571 % fast, past the bench's 0.05 % in-lock bound, and the bench ran its second
warm-up from the corrected vtune.

**Left open.** The osc, model and spur benches' frequency runs still start with the gates at their
taps, so their low-mode frequencies read about 0.3 to 0.4 % above the settled ones (0.38 % at
tt and 0.34 % at ss at code 2 and 1, 0.60 V, from the loop bench's two runs); the slopes that
they judge share the offset, and the band rows keep about 1.8 % of margin at tt.
