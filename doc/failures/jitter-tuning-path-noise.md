# Jitter: the tuning path's noise was left out of the estimate

**Failure.** The jitter row printed 0.19 ps from the oscillator's noise at the carrier, the pump, the filter resistors, the detector and the divider. Once the baseband noise of the nodes that tune the oscillator was counted (tuning decks at tt, high mode, code 2, vtune 0.563 V, on the fit of tb/fits/tt.json), the tuning path alone came to 0.49 ps, 0.47 ps of it from the bandgap's taps, against 0.07 ps for the oscillator core's own noise. With the taps filtered, the model bench then found a second large source, the tail bias of the secondary driver, at 0.42 ps (sensed then at its bias port, which also counted its pass gate).

**Cause.** The bandgap's amplifier runs on a 1 uA tail. It put 104 nV/rtHz at 1 MHz on the taps and several times more below 300 kHz, and the gates followed the taps through 100 kohm with a pole near 1 MHz. At -367 MHz/V on the top slice that is 200 to 470 Hz/rtHz of frequency noise from 10 kHz to 160 kHz, and between 100 kHz and 1 MHz the loop's error transfer removes only 0.02 to 0.3 of it. The secondary driver turns the voltage on its tail gate into frequency at 1.24 GHz/V (its 10 mA tails mirror a 50 uA diode 200 times), and every device of the bias block's current reference, with the bandgap's vref behind it, reached that gate through the sink mirror.

**Fix.** Each tap leaves the reference through 0.8 Mohm of rhigh onto 20 pF (10 kHz), and the sink mirror's gate line in the bias block is filtered the same way. Pass gates short both filters until a start timer in the reference runs out (7.6 us after en at tt), and the sequencer waits 6.4 us before the search (logic-search-before-bias-settles.md). The sink mirror's devices are 4 um long. The tap noise at the gates' side fell to 4.4 nV/rtHz at 1 MHz, and the model bench printed the figures below.

| Source | Before the fix (tuning decks, ps) | After the fix (model bench, ps) |
|---|---|---|
| bandgap, taps and vref | 0.47 | 0.020 |
| tail biases | 0.071 (core only) | 0.253 |
| gate lines | 0.073 | 0.069 |
| follower on vch | 0.048 | 0.048 |
| tuning path | 0.49 | 0.267 |
| oscillator core | | 0.067 |
| whole estimate | | 0.324 |

The tuning path is still four times the core's share. Of its 0.267 ps, 0.229 ps comes from the secondary driver's own 16 um by 0.25 um reference diode, whose noise reaches the tails with no filter on their gate line, and 0.093 ps from the bias block's sink device XMn2. A filter on that gate line inside the secondary driver, as the core has on its tail gates, is the remaining lever.

After the oscillator starts, the gates recharge from the 20 pF filters instead of the string, so vb2 fell 3.7 mV in the first 150 ns (high mode, code 2, tt) and recovers with the filters' 16 us. The frequency at 135 to 148 ns stood 0.02 % below the run with the former reference.

**Runs.** Model bench, `signoff sim signoff/regainclock.toml model --corner tt`, schematic of commit 10ae3d7 (17.7 wall minutes, 32.9 CPU minutes, two simulations at once), and the same bench on commit bb7406c, whose circuits differ only in the start timer, with jitter figures the same to 1 %. Tuning decks of benches/tuning.py run alone at tt before the fix, and per-device shares from the tuning deck of the bench run on commit bb7406c. Oscillator-level transients of 150 ns with both references (scratch decks).
