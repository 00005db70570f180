* ============================================================================
* tune_follower.sp   vtune level shift for the varactor channels
* ============================================================================
* The varactor channels sit one threshold below vtune, so their gate biases
* stay well under the lowest supply and need not follow vdd. The follower is
* the same 0.18 um device as the varactor slices, so its gate-source voltage
* moves with their threshold over process and temperature, and a fixed gate
* bias holds each slice's step at a fixed vtune.

.subckt tune_follower vtune vch ibp vdd vss

* follower
XMf   vdd  vtune vch  vss sg13_lv_nmos w=120u l=0.18u ng=24 ; weak inversion for the least shift, vch 64 mV at vtune 0.35 V (tt)

* current, copied from the core's 50 uA reference diode
XMp   nd   ibp  vdd  vdd sg13_lv_pmos w=20u l=0.25u ng=5    ; 62 uA, keeps the vch pole far above the loop bandwidth
XMnd  nd   nd   vss  vss sg13_lv_nmos w=40u l=1u ng=8
XMns  vch  nd   vss  vss sg13_lv_nmos w=40u l=1u ng=8       ; long for output resistance at 0.1 V

* decoupling, carries the channels' second-harmonic current
XCch  vch  vss  cap_cmim w=18u l=18u                        ; 0.5 pF

* wire estimates
Cw_vch vch  vss  20f                                        ; wire estimate, both windings
Cw_nd  nd   vss  5f                                         ; wire estimate

.ends tune_follower
