* ============================================================================
* sec_driver.sp   secondary drive for the high mode
* ============================================================================
* The antiphase pair senses the primary and drives the secondary, and the
* cross-coupled pair adds negative conductance on the secondary itself. Each
* has its own tail. The mirror takes its current from ibias through a pass
* gate; with en low the gate opens and XUd pulls the mirror's gate line to
* vdd, leaving only the tails' leakage.

.subckt sec_driver gp gn dp dn en ibias vbias vdd vss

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

* tails, 50 uA reference
XMd   gd   gd   vdd  vdd  sg13_lv_pmos w=16u l=0.25u ng=4
XMta  sa   gd   vdd  vdd  sg13_lv_pmos w=960u l=0.25u ng=240  ; 60x, 3 mA
XMtx  sx   gd   vdd  vdd  sg13_lv_pmos w=2240u l=0.25u ng=560 ; 140x, 7 mA

* enable
XIen_p enb en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XIen_n enb en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XSn   ibias en  gd   vss  sg13_lv_nmos w=4u l=0.13u       ; pass gate, NMOS half: about 0.6 V of drive at -40 C and 1.14 V
XSd   ibias enb gd   vdd  sg13_lv_pmos w=4u l=0.13u       ; pass gate, PMOS half: only conducts while gd sits a threshold above vss
XUd   gd   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u

.ends sec_driver
