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
XMap     na    a     vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; fanout about 4 into the output gate
XMasp    na    selb  vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; fanout about 4 into the output gate
XMan     na    a     xa    vss sg13_lv_nmos w=3u   l=0.13u ng=1   ; stacked, pulls the output PMOS on for the fb rise
XMasn    xa    selb  vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1   ; stacked, pulls the output PMOS on for the fb rise

XMbp     nb    b     vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; fanout about 4 into the output gate
XMbsp    nb    sel   vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; fanout about 4 into the output gate
XMbn     nb    b     xb    vss sg13_lv_nmos w=3u   l=0.13u ng=1   ; stacked, pulls the output PMOS on for the fb rise
XMbsn    xb    sel   vss   vss sg13_lv_nmos w=3u   l=0.13u ng=1   ; stacked, pulls the output PMOS on for the fb rise

* ----------------------------------------------------------------------------
* Output gate, drives the detector
* ----------------------------------------------------------------------------
* The detector's flops time a slow fb edge late, which offsets the loop's
* zero-charge point, so fb must rise about as fast as the reference pin (50 ps).
XMyap    y     na    vdd   vdd sg13_lv_pmos w=8u   l=0.13u ng=2   ; 44 ps fb rise into 10 fF and the wire
XMybp    y     nb    vdd   vdd sg13_lv_pmos w=8u   l=0.13u ng=2   ; 44 ps fb rise into 10 fF and the wire
XMyan    y     na    xy    vss sg13_lv_nmos w=6u   l=0.13u ng=2   ; stacked pair, fall kept near the rise
XMybn    xy    nb    vss   vss sg13_lv_nmos w=6u   l=0.13u ng=2   ; stacked pair, fall kept near the rise
Cw_y     y     vss   5f                                             ; wire estimate to the detector

.ends div_mux
