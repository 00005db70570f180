* ============================================================================
* tspc_div2.sp   TSPC divide-by-2 with reset
* ============================================================================
.subckt tspc_div2 clk rst q vdd vss

* ----------------------------------------------------------------------------
* Reset inverter
* ----------------------------------------------------------------------------
XMrp     rstb  rst   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static logic, small
XMrn     rstb  rst   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static logic, small

* ----------------------------------------------------------------------------
* Input stage, transparent while clk is low
* ----------------------------------------------------------------------------
XMrs     n1    rst   vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; cuts the pull-up in reset, wide to add little delay
XM1      n2    q     n1    vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; three PMOS in series, 4 x the NMOS
XM2      a     clk   n2    vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; three PMOS in series, 4 x the NMOS
XM3      a     q     vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small, light load on q
XMra     a     rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds a low in reset

* ----------------------------------------------------------------------------
* Precharged stage, evaluates while clk is high
* ----------------------------------------------------------------------------
XM4      b     clk   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   ; precharge within half of 3.6 GHz
XM5      b     a     n3    vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; two in series, discharge within half a period
XM6      n3    clk   vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; two in series, discharge within half a period
XMrb     b     rstb  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; holds b high in reset

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XM7      q     b     vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1   ; drives the next clock and the mux
XM8      q     clk   n4    vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; two in series, matched to the pull-up
XM9      n4    b     vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; two in series, matched to the pull-up
XMrq     q     rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds q low in reset
Cw_q     q     vss   2f                                             ; wire estimate

.ends tspc_div2
