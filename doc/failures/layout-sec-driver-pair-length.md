# Secondary driver: longer pair devices lose loop gain

**Failure.** The cross-coupled and antiphase devices were lengthened from 0.13 to 0.15 um for output resistance, to be kept only while high_loop_gain stays at least about 2.3 at tt and 2.0 at ss. At 0.15 um it fell to 2.413 at tt and 1.972 at ss.

**Cause.** At the same width and tail current the longer devices give less transconductance, and the higher output resistance does not make it up at the high resonance. The high-mode modal Q with the drive off rose only from 5.121 to 5.138 on the sec_gain tank netlist at tt.

**Fix.** Not kept. The pair stays at 0.13 um.

**Run.** First on copies of the merged netlist of the kept pair block with only the four devices' l changed, benches/sec_gain.py under the tt and ss headers of a signoff run. 0.15 um gave 2.413 at tt and 1.972 at ss, 0.18 um gave 2.204 and 1.795. Then 0.15 um drawn (L_PAIR in layout/sec_driver.py, l of XMa1, XMa2, XMx1 and XMx2 in circuits/sec_driver.sp), `make gds`, the extraction and `signoff run signoff/sec_driver.toml`. DRC and LVS passed, dp and dn carried 81.2 and 81.8 fF, and the run ended SIGNOFF FAIL on high_loop_gain at ss (2.413 tt, 1.972 ss, 2.884 ff). Both files were restored and nothing was committed (2026-12-25).
