* ============================================================================
* cml_to_cmos.sp   CML to full-swing CMOS converter
* ============================================================================
.subckt cml_to_cmos ip in y en vdd vss

* ----------------------------------------------------------------------------
* Coupling and bias feedback
* ----------------------------------------------------------------------------
XCp      ip    ap    cap_cmim w=6u l=6u                             ; 54 fF, about 4 x the gate load
XCn      in    an    cap_cmim w=6u l=6u                             ; 54 fF, about 4 x the gate load
XRp      bp    rp    vss rppd w=0.5u l=40u                          ; 20 kohm, holds ap at the trip point
XRn      bn    rn    vss rppd w=0.5u l=40u                          ; 20 kohm, holds an at the trip point
XMsp     rp    en    ap    vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; switch in series with 20 kohm, small
XMsn     rn    en    an    vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; switch in series with 20 kohm, small
Cw_ap    ap    vss   3f                                             ; wire and bottom-plate estimate
Cw_an    an    vss   3f                                             ; wire and bottom-plate estimate

* The feedback opens and the inputs are pulled high while en is low, so the
* output rests high and the stage draws no current.
XMup     ap    en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static pull-up, small
XMun     an    en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static pull-up, small

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
XMp1p    bp    ap    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; 2:1, trip point near mid-supply
XMn1p    bp    ap    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; gain at 3.6 GHz, ss
XMp1n    bn    an    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; twin of the ip side, balances the CML load
XMn1n    bn    an    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; twin of the ip side, balances the CML load

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
XMp2     c     bp    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; as the input inverter, same trip point
XMn2     c     bp    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; as the input inverter, same trip point
XMp2d    cd    bn    vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; dummy, balances bn
XMn2d    cd    bn    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; dummy, balances bn
Cw_c     c     vss   2f                                             ; wire estimate

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Coupled again and self-biased, because the gain stage leaves its output
* off centre by the unequal edge rates.
XCc      c     d     cap_cmim w=5u l=5u                             ; 37 fF, about 4 x the gate load
XRd      e     rd    vss rppd w=0.5u l=40u                          ; 20 kohm, holds d at the trip point
XMsd     rd    en    d     vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; switch in series with 20 kohm, small
XMud     d     en    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static pull-up, small
Cw_d     d     vss   2f                                             ; wire and bottom-plate estimate
XMp3     e     d     vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2   ; as the input inverter
XMn3     e     d     vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1   ; as the input inverter
XMp4     y     e     vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=3   ; 1.5 x, drives the TSPC clock
XMn4     y     e     vss   vss sg13_lv_nmos w=3u   l=0.13u ng=2   ; 1.5 x, drives the TSPC clock
Cw_y     y     vss   5f                                             ; wire estimate to the first divider

.ends cml_to_cmos
