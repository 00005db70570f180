* ============================================================================
* div_mux.sp   2:1 mux at the divider output
* ============================================================================
.subckt div_mux a b sel y vdd vss

* ----------------------------------------------------------------------------
* Select inverter
* ----------------------------------------------------------------------------
XMsp     selb  sel   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; static logic, small
XMsn     selb  sel   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static logic, small

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------
XMap     na    a     vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast
XMasp    na    selb  vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast
XMan     na    a     xa    vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast
XMasn    xa    selb  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast

XMbp     nb    b     vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast
XMbsp    nb    sel   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast
XMbn     nb    b     xb    vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast
XMbsn    xb    sel   vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; NAND2 at 400 MHz, wide enough to switch the output gate fast

* ----------------------------------------------------------------------------
* Output gate, drives the detector
* ----------------------------------------------------------------------------
* The detector's flops time an edge later the slower it is, so fb must rise
* about as fast as the reference pin: at 1.5 um this gate gave a 143 ps rise
* (10 to 90 %) against the pin's 50 ps, at 6 um with 1.5 um input gates 60 ps
* against 37 ps (loop_high at tt, signoff sim of 2026-12-22, schematic).
XMyap    y     na    vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=2   ; fast fb rise into the detector's input buffer and wire
XMybp    y     nb    vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=2   ; fast fb rise into the detector's input buffer and wire
XMyan    y     na    xy    vss sg13_lv_nmos w=5u   l=0.13u ng=2   ; stacked pair, fall kept near the rise
XMybn    xy    nb    vss   vss sg13_lv_nmos w=5u   l=0.13u ng=2   ; stacked pair, fall kept near the rise
Cw_y     y     vss   5f                                             ; wire estimate to the detector

.ends div_mux
