* ============================================================================
* tune_follower.sp   vtune level shift for the varactor channels
* ============================================================================
* The varactor channels sit one threshold below vtune, so their gate biases
* stay well under the lowest supply and need not follow vdd. The follower is
* the top slice's own 0.35 um device, so its gate-source voltage moves with
* the slices' threshold over process and temperature, and a fixed gate bias
* holds each slice's step at a fixed vtune.
*
* A 0.18 um follower needs 0.33 V or more of gate-source voltage at ss and
* -40 C even at 2 uA, so vch met ground at the window bottom and the sink
* went into triode (gain 0.16 at vtune 0.35 V). The longer device sits about
* 75 mV lower, and the reference taps are raised by as much.

.subckt tune_follower vtune vch ibp vdd vss

* follower
XMf   vdd  vtune vch  vss sg13_lv_nmos w=234u l=0.35u ng=26 ; weak inversion for the least shift, vch 41 mV at vtune 0.35 V (ss, -40 C)

* current, copied from the core's 50 uA reference diode
XMp   nd   ibp  vdd  vdd sg13_lv_pmos w=20u l=0.25u ng=5    ; 62 uA, keeps the vch pole far above the loop bandwidth
XMnd  nd   nd   vss  vss sg13_lv_nmos w=160u l=0.5u ng=16
XMns  vch  nd   vss  vss sg13_lv_nmos w=160u l=0.5u ng=16   ; weak inversion, saturated from about 40 mV at -40 C

* decoupling, carries the channels' second-harmonic current
XCch  vch  vss  cap_cmim w=18u l=18u                        ; 0.5 pF

* wire estimates
Cw_vch vch  vss  20f                                        ; wire estimate, both windings
Cw_nd  nd   vss  5f                                         ; wire estimate

.ends tune_follower
