* ============================================================================
* cml_to_cmos.sp   CML to full-swing CMOS converter
* ============================================================================
.subckt cml_to_cmos ip in y en vdd vss

* ----------------------------------------------------------------------------
* PMOS gate bias
* ----------------------------------------------------------------------------
XMref    vbp   vbp   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; quarter of a stage PMOS
XRref    vbp   rref  vss rppd w=0.5u l=20u                          ; 10 kohm, about 40 uA at tt
XMrefen  rref  en    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; switch, size uncritical
XMrefoff vbp   en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; switch, size uncritical
XCref    vbp   vdd   cap_cmim w=8u l=8u                             ; 96 fF, holds vbp against feedthrough

* ----------------------------------------------------------------------------
* First split-bias stage, driven by ip
* ----------------------------------------------------------------------------
* The PMOS current is mirrored from vbp and the NMOS gate is self-biased from
* the output. The stage current then no longer depends on the sum of the two
* thresholds, which left a self-biased inverter with 8 uA at slow-cold.
XCna     ip    na    cap_cmim w=5u l=5u                             ; 37 fF, about 10 x the gate load
XCpa     ip    pa    cap_cmim w=6u l=6u                             ; 54 fF, about 6 x the gate load
XRna     a     na    vss rppd w=0.5u l=40u                          ; 20 kohm, corner far below 3 GHz
XRpa     vbp   pa    vss rppd w=0.5u l=40u                          ; 20 kohm, corner far below 3 GHz
Cw_na    na    vss   3f                                             ; wire and bottom-plate estimate
Cw_pa    pa    vss   3f                                             ; wire and bottom-plate estimate
XMpa     a     pa    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; 4 x the reference
XMna     a     na    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; gain at 3.6 GHz, slow-cold
Cw_a     a     vss   2f                                             ; wire estimate

* ----------------------------------------------------------------------------
* Twin stage on in
* ----------------------------------------------------------------------------
XCnt     in    nt    cap_cmim w=5u l=5u                             ; twin of the ip side, balances the CML load
XCpt     in    pt    cap_cmim w=6u l=6u                             ; twin of the ip side, balances the CML load
XRnt     t     nt    vss rppd w=0.5u l=40u                          ; as the ip side
XRpt     vbp   pt    vss rppd w=0.5u l=40u                          ; as the ip side
Cw_nt    nt    vss   3f                                             ; wire and bottom-plate estimate
Cw_pt    pt    vss   3f                                             ; wire and bottom-plate estimate
XMpt     t     pt    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; as the ip side
XMnt     t     nt    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; as the ip side
Cw_t     t     vss   12f                                            ; stands for the second stage's input

* ----------------------------------------------------------------------------
* Second split-bias stage
* ----------------------------------------------------------------------------
XCnb     a     nb    cap_cmim w=5u l=5u                             ; 37 fF, about 10 x the gate load
XCpb     a     pb    cap_cmim w=6u l=6u                             ; 54 fF, about 6 x the gate load
XRnb     b     nb    vss rppd w=0.5u l=40u                          ; 20 kohm, corner far below 3 GHz
XRpb     vbp   pb    vss rppd w=0.5u l=40u                          ; 20 kohm, corner far below 3 GHz
Cw_nb    nb    vss   3f                                             ; wire and bottom-plate estimate
Cw_pb    pb    vss   3f                                             ; wire and bottom-plate estimate
XMpb     b     pb    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; 4 x the reference
XMnb     b     nb    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; as the first stage
Cw_b     b     vss   2f                                             ; wire estimate

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* The output inverters are AC-coupled and self-biased, so the clock duty
* cycle stays near 50 % although the split-bias stages rest off centre. Their
* rest point at mid-supply also keeps the first TSPC stage defined in the
* operating point, which failed at slow-cold with the clock resting high.
XMenp    enb   en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static logic, small
XMenn    enb   en    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static logic, small
XCd      b     d     cap_cmim w=6u l=6u                             ; 54 fF, about 5 x the gate load
XRd      e     rd    vss rppd w=0.5u l=40u                          ; 20 kohm, holds d at the trip point
XMsdn    rd    en    d     vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; transmission gate, conducts at mid-supply
XMsdp    rd    enb   d     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; transmission gate, conducts at mid-supply
XMud     d     en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static pull-up, small
Cw_d     d     vss   3f                                             ; wire and bottom-plate estimate
XMpe     e     d     vdd   vdd sg13_lv_pmos w=3u   l=0.13u ng=2   ; 2:1, trip point near mid-supply
XMne     e     d     vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; 2:1, trip point near mid-supply
Cw_e     e     vss   2f                                             ; wire estimate
XMpy     y     e     vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=3   ; 2 x, 40 ps edges into the TSPC clock
XMny     y     e     vss   vss sg13_lv_nmos w=3u   l=0.13u ng=2   ; 2 x, 40 ps edges into the TSPC clock
Cw_y     y     vss   5f                                             ; wire estimate to the first divider

.ends cml_to_cmos
