* ============================================================================
* tank_buffer.sp   two-stage CML buffer from the primary
* ============================================================================
* The inputs are AC-coupled and biased from an internal divider, so the
* buffer does not depend on the core's common mode, which differs between
* the modes. In high mode the primary swings only about 0.2 V, and one stage
* big enough to drive the driver and the divider at 6.4 GHz loaded the tank
* with over 100 fF a side, so a gain stage drives a 120 ohm output stage.

.subckt tank_buffer ip in op on en ibias vdd vss

* ----------------------------------------------------------------------------
* Input coupling and bias
* ----------------------------------------------------------------------------
XCip   ip    gi1   cap_cmim w=22u l=22u                 ; 726 fF, keeps 0.9 of the swing on the gate
XCin   in    gi2   cap_cmim w=22u l=22u
XRip   gi1   vg    vss rppd w=0.5u l=38u                ; 20 kohm, corner near 10 MHz
XRin   gi2   vg    vss rppd w=0.5u l=38u
XRtop  vdd   vg    vss rppd w=0.5u l=15u                ; divider, about 1.0 V
XRbot  vg    vd    vss rppd w=0.5u l=77u
XSd    vd    en    vss vss sg13_lv_nmos w=2u l=0.13u    ; no divider current in standby
Cbp_1  gi1   vss   10f                                  ; MIM bottom plate estimate
Cbp_2  gi2   vss   10f                                  ; MIM bottom plate estimate

* ----------------------------------------------------------------------------
* Gain stage, 2.5 mA
* ----------------------------------------------------------------------------
XM1    an    gi1   cs1   vss sg13_lv_nmos w=40u l=0.13u ng=20   ; about 60 fF a side on the tank
XM2    ap    gi2   cs1   vss sg13_lv_nmos w=40u l=0.13u ng=20
XRa1   vdd   an    vss rppd w=2.2u l=1.8u               ; about 220 ohm, common mode vdd - 0.24 V
XRa2   vdd   ap    vss rppd w=2.2u l=1.8u
XMt1   cs1   gt    vss   vss sg13_lv_nmos w=400u l=0.5u ng=200  ; 50x the reference

* ----------------------------------------------------------------------------
* Output stage, 5 mA
* ----------------------------------------------------------------------------
* DC-coupled from the gain stage. Its tail sits at 0.16 V at ss 125 C, so
* the gain-stage load must not grow without widening this pair.
XM3    on    ap    cs2   vss sg13_lv_nmos w=60u l=0.13u ng=30   ; wide for headroom, low gate-source voltage
XM4    op    an    cs2   vss sg13_lv_nmos w=60u l=0.13u ng=30
XRl1   vdd   on    vss rppd w=4u l=1.8u                 ; about 120 ohm, common mode vdd - 0.3 V
XRl2   vdd   op    vss rppd w=4u l=1.8u
XMt2   cs2   gt    vss   vss sg13_lv_nmos w=800u l=0.5u ng=400  ; 100x the reference

* ----------------------------------------------------------------------------
* Reference and enable
* ----------------------------------------------------------------------------
XMd    ibias ibias vss   vss sg13_lv_nmos w=8u l=0.5u ng=4      ; shared size with cml_div2, 50 uA
XIen_p enb   en    vdd   vdd sg13_lv_pmos w=1u l=0.13u
XIen_n enb   en    vss   vss sg13_lv_nmos w=0.5u l=0.13u
XSt    ibias en    gt    vss sg13_lv_nmos w=2u l=0.13u
XDt    gt    enb   vss   vss sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_ap  ap    vss   5f                                   ; wire estimate
Cw_an  an    vss   5f                                   ; wire estimate
Cw_op  op    vss   8f                                   ; wire estimate
Cw_on  on    vss   8f                                   ; wire estimate

.ends tank_buffer
