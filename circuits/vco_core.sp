* ============================================================================
* vco_core.sp   complementary cross-coupled core, two-leg PMOS tail
* ============================================================================
* The tail legs are switched at their gates, which swing between the mirror
* voltage and vdd, so no switch sits in the tail current path and the core
* keeps its headroom at 1.14 V.
* The high-mode leg is a tenth of the planned 1 mA. At 1 mA the core alone
* gives the low resonance a loop gain above 1 in high mode, and both modes
* grow side by side.

.subckt vco_core tp tn en hi ibias vdd vss

* cross-coupled pairs
XMn1  tp   tn   vss  vss  sg13_lv_nmos w=48u l=0.13u ng=24   ; low-mode loop gain at ss on 2 mA
XMn2  tn   tp   vss  vss  sg13_lv_nmos w=48u l=0.13u ng=24
XMp1  tp   tn   ts   ts   sg13_lv_pmos w=80u l=0.13u ng=40   ; own well on ts for headroom
XMp2  tn   tp   ts   ts   sg13_lv_pmos w=80u l=0.13u ng=40

* primary padding, centres the low band
* It took back on the primary what the banks' smaller pad gave up, which
* re-centred the high band after the drawn driver loaded the secondary.
XCpad tp   tn   cap_cmim w=11.3u l=11.3u

* tail mirror, 50 uA reference
XMd   ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4   ; low overdrive for the tail headroom
XMlo  ts   glo  vdd  vdd  sg13_lv_pmos w=640u l=0.25u ng=160 ; 40x, 2 mA, amplitude set by current, not by vdd
XMhi  ts   ghi  vdd  vdd  sg13_lv_pmos w=24u l=0.25u ng=6    ; 1.5x, about 75 uA in high mode, low resonance held under 0.5
XCglo glo  vdd  cap_cmim w=10u l=10u                          ; tail noise filter
XCghi ghi  vdd  cap_cmim w=10u l=10u

* control inverters
XIen_p enb  en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XIen_n enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XIhi_p hib  hi   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XIhi_n hib  hi   vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* low leg on when en and not hi
XPlo1 ibias enb  plo  vdd  sg13_lv_pmos w=20u l=0.13u ng=4 ; low on-resistance, the tail's drain kick on glo recovers in a few ns
XPlo2 plo  hi   glo  vdd  sg13_lv_pmos w=20u l=0.13u ng=4
XUlo1 glo  en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XUlo2 glo  hib  vdd  vdd  sg13_lv_pmos w=1u l=0.13u

* high leg on when en and hi
XPhi1 ibias enb  phi  vdd  sg13_lv_pmos w=20u l=0.13u ng=4
XPhi2 phi  hib  ghi  vdd  sg13_lv_pmos w=20u l=0.13u ng=4
XUhi1 ghi  en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XUhi2 ghi  hi   vdd  vdd  sg13_lv_pmos w=1u l=0.13u

* wire estimates
Cw_tp tp   vss  10f                               ; wire estimate
Cw_tn tn   vss  10f                               ; wire estimate
Cw_ts ts   vss  15f                               ; wire estimate

.ends vco_core
