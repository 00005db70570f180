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
XMap     na    a     vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small
XMasp    na    selb  vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small
XMan     na    a     xa    vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small
XMasn    xa    selb  vss   vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small

XMbp     nb    b     vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small
XMbsp    nb    sel   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small
XMbn     nb    b     xb    vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small
XMbsn    xb    sel   vss   vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; NAND2 at 400 MHz, small

* ----------------------------------------------------------------------------
* Output gate, drives the detector
* ----------------------------------------------------------------------------
XMyap    y     na    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; drives the detector input and wire
XMybp    y     nb    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; drives the detector input and wire
XMyan    y     na    xy    vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives the detector input and wire
XMybn    xy    nb    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives the detector input and wire
Cw_y     y     vss   5f                                             ; wire estimate to the detector

.ends div_mux
