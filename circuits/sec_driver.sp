* ============================================================================
* sec_driver.sp   secondary drive for the high mode
* ============================================================================
* The antiphase pair senses the primary and drives the secondary, and the
* cross-coupled pair adds negative conductance on the secondary itself. Each
* has its own tail. The reference diode XMd carries ibias in every state, so
* that the bias block's sink keeps its drain voltage: switched off, the sink's
* drain fell to vss and its 8 pF of gate coupled the step onto the filtered
* gate line that it shares with the core's tail sink, which keeps an error for
* the filter's 16 us. With en low XUt holds the tails' gate line at vdd,
* leaving only their leakage.
*
* The tails' gate line gt sits behind a filter from the diode on ibias: XRf
* with XCf1 to XCf4 and the tails' own 7 pF of gate, all to vdd, a pole near
* 40 kHz, so that the drain noise of the diode and of the bias block's sink
* reaches the tails only far below the loop's crossover. While fast and en
* are both high the transmission gate XBn/XBp shorts XRf, so that the diode
* recharges the whole line within the run-up. No DC flows in XRf.

.subckt sec_driver gp gn dp dn en fast ibias vbias vdd vss

* gate coupling from the primary
XCgp  gp   gpi  cap_cmim w=14u l=14u              ; 300 fF against about 100 fF of gate
XCgn  gn   gni  cap_cmim w=14u l=14u
XRgp  gpi  vbias vss rppd w=0.5u l=96u            ; 50 kohm
XRgn  gni  vbias vss rppd w=0.5u l=96u

* antiphase pair, gate gp drives dp
XMa1  dp   gpi  sa   vdd  sg13_lv_pmos w=80u l=0.13u ng=20   ; damps the low mode
XMa2  dn   gni  sa   vdd  sg13_lv_pmos w=80u l=0.13u ng=20

* cross-coupled pair on the secondary
XMx1  dp   dn   sx   vdd  sg13_lv_pmos w=320u l=0.13u ng=80  ; carries most of the high-mode gain
XMx2  dn   dp   sx   vdd  sg13_lv_pmos w=320u l=0.13u ng=80

* tails, 264 uA reference, always on
XMd   ibias ibias vdd vdd  sg13_lv_pmos w=64u l=0.25u ng=16   ; 264 uA: slews the 17 pF line in the run-up
XMta  sa   gt   vdd  vdd  sg13_lv_pmos w=960u l=0.25u ng=240  ; 15x, 4 mA
XMtx  sx   gt   vdd  vdd  sg13_lv_pmos w=2240u l=0.25u ng=560 ; 35x, 9.2 mA

* tail line filter, bypassed while fast and en are high
XRf   ibias gt   vss  rhigh w=0.5u l=85u                     ; about 250 kohm: its noise falls as 1/sqrt(R) above the pole
XCf1  gt   vdd  cap_cmim w=41u l=41u                        ; 10 pF in four, to vdd, so vdd_osc moves source and gate together
XCf2  gt   vdd  cap_cmim w=41u l=41u                        ; one MIM may not exceed 5625 um2 (MIM.g)
XCf3  gt   vdd  cap_cmim w=41u l=41u
XCf4  gt   vdd  cap_cmim w=41u l=41u
XBn   ibias run  gt   vss  sg13_lv_nmos w=20u l=0.13u ng=5 ; bypass, far under the diode's 400 ohm
XBp   ibias runb gt   vdd  sg13_lv_pmos w=20u l=0.13u ng=5 ; conducts near vdd, where the line starts

* enable and bypass control
XNr1  runb fast vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XNr2  runb en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XNr3  runb fast nr   vss  sg13_lv_nmos w=1u l=0.13u
XNr4  nr   en   vss  vss  sg13_lv_nmos w=1u l=0.13u
XIr_p run  runb vdd  vdd  sg13_lv_pmos w=2u l=0.13u
XIr_n run  runb vss  vss  sg13_lv_nmos w=1u l=0.13u
XUt   gt   en   vdd  vdd  sg13_lv_pmos w=4u l=0.13u       ; tails off, against 2 uA through XRf

.ends sec_driver
