* ============================================================================
* tank_buffer.sp   CML buffer from the primary
* ============================================================================
* The inputs are AC-coupled and biased from an internal divider, so the
* buffer does not depend on the core's common mode, which differs between
* the modes.

.subckt tank_buffer ip in op on en ibias vdd vss

* input coupling and bias
XCip  ip   gi1  cap_cmim w=6u l=6u                ; 54 fF, light tank load
XCin  in   gi2  cap_cmim w=6u l=6u
XRip  gi1  vg   vss  rppd w=0.5u l=38u            ; 20 kohm
XRin  gi2  vg   vss  rppd w=0.5u l=38u
XRtop vdd  vg   vss  rppd w=0.5u l=15u            ; divider, about 1.0 V
XRbot vg   vd   vss  rppd w=0.5u l=77u
XSd   vd   en   vss  vss  sg13_lv_nmos w=2u l=0.13u   ; no divider current in standby

* differential pair and loads
XM1   on   gi1  cs   vss  sg13_lv_nmos w=20u l=0.13u ng=10
XM2   op   gi2  cs   vss  sg13_lv_nmos w=20u l=0.13u ng=10
XRl1  vdd  on   vss  rppd w=2u l=1.8u             ; about 240 ohm, 0.6 V swing
XRl2  vdd  op   vss  rppd w=2u l=1.8u

* tail, 50x the 50 uA reference
XMd   ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4
XMt   cs   gt   vss  vss  sg13_lv_nmos w=400u l=0.5u ng=200 ; 2.5 mA

* enable
XIen_p enb en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XIen_n enb en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XSt   ibias en  gt   vss  sg13_lv_nmos w=2u l=0.13u
XDt   gt   enb  vss  vss  sg13_lv_nmos w=1u l=0.13u

* wire estimates
Cw_op op   vss  8f                                ; wire estimate
Cw_on on   vss  8f                                ; wire estimate

.ends tank_buffer
