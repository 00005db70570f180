* ============================================================================
* oscillator.sp   dual-mode transformer oscillator level
* ============================================================================

.subckt oscillator bp bn vtune l0 l1 l2 h0 h1 h2 en gate_set drv_fast hi ib_core ib_sec ib_buf
+ vvar0 vvar1 vvar2 vsec vdd vss

* resonator
Xtf    p1  p2  s1  s2  vss vss  transformer
Xvarp  p1  p2  vch vvar0 vvar1 vvar2 gate_set setb hold holdb vdd vss  varactor
Xvars  s1  s2  vch vvar0 vvar1 vvar2 gate_set setb hold holdb vdd vss  varactor
Xbankp p1  p2  l0  l1  l2  vdd vss  bank
Xbanks s1  s2  h0  h1  h2  vdd vss  bank

* secondary enable, en and hi
XNa_p  nsec en  vdd vdd sg13_lv_pmos w=1u l=0.13u
XNb_p  nsec hi  vdd vdd sg13_lv_pmos w=1u l=0.13u
XNa_n  nsec en  nx  vss sg13_lv_nmos w=1u l=0.13u
XNb_n  nx   hi  vss vss sg13_lv_nmos w=1u l=0.13u
XIs_p  ensec nsec vdd vdd sg13_lv_pmos w=1u l=0.13u
XIs_n  ensec nsec vss vss sg13_lv_nmos w=0.5u l=0.13u

* varactor gates: gate_set from the logic ties them to their taps until the
* core's first start; hold keeps their charge while the core is off after
* that, when drv_fast is high and en low (doc/failures/relock-gate-kick.md)
XTsp   setb gate_set vdd vdd sg13_lv_pmos w=1u l=0.13u   ; static logic, small
XTsn   setb gate_set vss vss sg13_lv_nmos w=0.5u l=0.13u
XFp    fastb drv_fast vdd vdd sg13_lv_pmos w=1u l=0.13u
XFn    fastb drv_fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XHp1   nh    en    vdd  vdd sg13_lv_pmos w=2u l=0.13u
XHp2   hold  fastb nh   vdd sg13_lv_pmos w=2u l=0.13u
XHn1   hold  en    vss  vss sg13_lv_nmos w=0.5u l=0.13u
XHn2   hold  fastb vss  vss sg13_lv_nmos w=0.5u l=0.13u
XHbp   holdb hold  vdd  vdd sg13_lv_pmos w=1u l=0.13u
XHbn   holdb hold  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* drv_fast also bypasses the secondary driver's tail filter from the driver's
* enable until the detector starts

* varactor channel level
Xfol   vtune vch ib_core vdd vss  tune_follower

* active devices
Xcore  p1  p2  en  hi  ib_core vdd vss  vco_core
Xsec   p1  p2  s1  s2  ensec drv_fast ib_sec vsec vdd vss  sec_driver
Xbuf   p1  p2  bp  bn  en  ib_buf vdd vss  tank_buffer

.ends oscillator
