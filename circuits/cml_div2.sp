* ============================================================================
* cml_div2.sp   CML master-slave divide-by-2
* ============================================================================
.subckt cml_div2 cp cn qp qn en hi ibias vdd vss

* ----------------------------------------------------------------------------
* Clock-pair bias
* ----------------------------------------------------------------------------
* The clock pairs are the tails. Their gates are AC-coupled and biased from a
* replica finger fed by a mirror of ibias, because a separate tail left the
* clock pair with about 0.12 V of drain-source voltage at ss 125 C.
*
* In low mode the replica gets half its current and the loads double, so the
* swing and the headroom stay as in high mode at half the power. Halving the
* current alone left too little latch gain at ff 125 C and 1.14 V, where the
* prescaler stopped dividing 3.0 GHz.
XMdiode  ibias ibias vss   vss sg13_lv_nmos w=8u   l=0.5u  ng=4   ; shared size with tank_buffer, 50 uA
XMsink   pref  ibias nsw   vss sg13_lv_nmos w=8u   l=0.5u  ng=4   ; 1:1 mirror, 50 uA
XMsinken nsw   en    vss   vss sg13_lv_nmos w=4u   l=0.13u ng=2   ; wide, drops under 20 mV
XMpref   pref  pref  vdd   vdd sg13_lv_pmos w=8u   l=0.5u  ng=4   ; long for mirror accuracy
XMpsrc   vcb   pref  vdd   vdd sg13_lv_pmos w=6u   l=0.5u  ng=3   ; 0.75 x, 37.5 uA into the replica in either mode
XMpsrch  vch   pref  vdd   vdd sg13_lv_pmos w=6u   l=0.5u  ng=3   ; another 37.5 uA in high mode only
XMpsw    vcb   hib   vch   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; switch, drops under 20 mV
XMoff    pref  en    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; switch, size uncritical
XMrep    vcb   vcb   vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; one clock finger, 0.45 mA a clock device in high mode
XMclamp  vcb   enb   vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; switch, size uncritical
XMinvp   enb   en    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; static logic, small
XMinvn   enb   en    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static logic, small
XMhip    hib   hi    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; static logic, small
XMhin    hib   hi    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static logic, small
XCbias   vcb   vss   cap_cmim w=8u l=8u                             ; 96 fF, holds vcb against clock feedthrough

* ----------------------------------------------------------------------------
* Clock coupling
* ----------------------------------------------------------------------------
XCp      cp    ckp   cap_cmim w=8u l=8u                             ; 96 fF, about 3 x the gate load
XCn      cn    ckn   cap_cmim w=8u l=8u                             ; 96 fF, about 3 x the gate load
XRp      ckp   vcb   vss rppd w=0.5u l=20u                          ; 10 kohm, corner far below 3 GHz
XRn      ckn   vcb   vss rppd w=0.5u l=20u                          ; 10 kohm, corner far below 3 GHz
Cw_ckp   ckp   vss   4f                                             ; wire and bottom-plate estimate
Cw_ckn   ckn   vss   4f                                             ; wire and bottom-plate estimate

* ----------------------------------------------------------------------------
* Master latch, tracks while ckp is high
* ----------------------------------------------------------------------------
XMck1    s1a   ckp   vss   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; low overdrive, so 0.15 V of clock steers it
XMhd1    s1b   ckn   vss   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; matches the track device
XMd1p    mn    qn    s1a   vss sg13_lv_nmos w=6u   l=0.13u ng=3   ; half the latch pair, light load on qp/qn
XMd1n    mp    qp    s1a   vss sg13_lv_nmos w=6u   l=0.13u ng=3   ; half the latch pair, light load on qp/qn
XMl1p    mn    mp    s1b   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; gm R above 1, so it holds at 3.0 GHz
XMl1n    mp    mn    s1b   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; gm R above 1, so it holds at 3.0 GHz
XRm1     ump   mp    vss rppd w=1u l=2u                            ; with the switch, about 0.4 V swing in high mode
XRm2     umn   mn    vss rppd w=1u l=2u                            ; with the switch, about 0.4 V swing in high mode
XRum1    vdd   ump   vss rppd w=1u l=2.4u                          ; doubles the load in low mode at half the current
XRum2    vdd   umn   vss rppd w=1u l=2.4u                          ; doubles the load in low mode at half the current
XMum1    ump   hib   vdd   vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; shorts the upper load in high mode
XMum2    umn   hib   vdd   vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; shorts the upper load in high mode
Cw_mp    mp    vss   4f                                             ; wire estimate
Cw_mn    mn    vss   4f                                             ; wire estimate

* ----------------------------------------------------------------------------
* Slave latch, tracks while ckn is high
* ----------------------------------------------------------------------------
XMck2    s2a   ckn   vss   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; as the master
XMhd2    s2b   ckp   vss   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; as the master
XMd2p    qn    mp    s2a   vss sg13_lv_nmos w=6u   l=0.13u ng=3   ; as the master
XMd2n    qp    mn    s2a   vss sg13_lv_nmos w=6u   l=0.13u ng=3   ; as the master
XMl2p    qn    qp    s2b   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; as the master
XMl2n    qp    qn    s2b   vss sg13_lv_nmos w=12u  l=0.13u ng=6   ; as the master
XRs1     uqp   qp    vss rppd w=1u l=2u                            ; as the master
XRs2     uqn   qn    vss rppd w=1u l=2u                            ; as the master
XRus1    vdd   uqp   vss rppd w=1u l=2.4u                          ; as the master
XRus2    vdd   uqn   vss rppd w=1u l=2.4u                          ; as the master
XMus1    uqp   hib   vdd   vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; as the master
XMus2    uqn   hib   vdd   vdd sg13_lv_pmos w=16u  l=0.13u ng=4   ; as the master
Cw_qp    qp    vss   6f                                             ; wire estimate to the converter
Cw_qn    qn    vss   6f                                             ; wire estimate to the converter

.ends cml_div2
