* ============================================================================
* cml_driver.sp   forwarded-clock CML driver with pad load
* ============================================================================
* A pre-driver is needed because the tank buffer's swing does not switch a
* 12 mA pair fully at 6.56 GHz. The output pair is AC-coupled and its gates
* are biased at vdd, because with a gate common mode near vdd - 0.2 V its
* tail had no headroom at ss 125 C. The pre-driver's tail still runs in
* triode there (0.24 V), so its current follows the input common mode.
* The pad and ESD loads sit in this cell so that every level that uses the
* driver sees them.
*
* ibias comes from the bias block as a 0.30 V tap over an rppd resistor, so
* it is about 17 % low at ss 125 C with wcs resistors. The pre-driver is
* bandwidth-limited at 6.56 GHz and the swing follows the tail currents, so
* the tails carry 8 and 12 mA (first cut 6 and 10 mA) to hold 400 mV there
* and at ff 125 C, 1.14 V with bcs resistors.

.subckt cml_driver ip in op on en ibias vdd vss

* pre-driver, DC-coupled from the tank buffer
XMi_p  pre_n ip     tail_in  vss sg13_lv_nmos w=60u l=0.13u ng=12   ; about 100 fF a side on the tank buffer
XMi_n  pre_p in     tail_in  vss sg13_lv_nmos w=60u l=0.13u ng=12
XRi_p  vdd   pre_p  vss rppd w=5u l=2.4u                           ; 135 ohm, pole near 7 GHz, same 0.54 V drop as before
XRi_n  vdd   pre_n  vss rppd w=5u l=2.4u
XMt_in tail_in bias_gate vss vss sg13_lv_nmos w=160u l=0.3u ng=160 ; 8 mA, 160x the diode

* coupling to the output pair, bottom plate on the driven side
XCc_p  gate_p pre_p cap_cmim w=30u l=30u                           ; 1.35 pF, 6x the pair's gate load
XCc_n  gate_n pre_n cap_cmim w=30u l=30u
XRb_p  gate_p vdd   vss rppd w=0.5u l=4u                           ; 2.2 kohm, corner near 50 MHz
XRb_n  gate_n vdd   vss rppd w=0.5u l=4u

* output pair and back-termination
XMo_p  on    gate_p tail_out vss sg13_lv_nmos w=90u l=0.13u ng=18  ; less gate load on the pre-driver than 120 um, more swing
XMo_n  op    gate_n tail_out vss sg13_lv_nmos w=90u l=0.13u ng=18
XRl_p  vdd   op     vss rppd w=10u l=2.4u                          ; 69 ohm, output common mode vdd - 0.35 V
XRl_n  vdd   on     vss rppd w=10u l=2.4u
XMt_out tail_out bias_gate vss vss sg13_lv_nmos w=240u l=0.3u ng=240 ; 12 mA, 240x the diode

* reference diode, same 1 um finger as the tails
XMd    ibias ibias  vss vss sg13_lv_nmos w=1u l=0.3u

* enable
XMen_p enb   en     vdd vdd sg13_lv_pmos w=1u l=0.13u
XMen_n enb   en     vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs    ibias en     bias_gate vss sg13_lv_nmos w=2u l=0.13u
XMoff  bias_gate enb vss vss sg13_lv_nmos w=1u l=0.13u

* pad, ESD and wire estimates
Cpad_op  op     vss 150f   ; bond pad estimate
Cpad_on  on     vss 150f   ; bond pad estimate
Cesd_op  op     vss 60f    ; ESD estimate, kit 2 kV diode pair is 64 fF at 0 V
Cesd_on  on     vss 60f    ; ESD estimate
Cw_op    op     vss 20f    ; wire estimate, driver to pad
Cw_on    on     vss 20f    ; wire estimate, driver to pad
Cw_pre_p pre_p  vss 10f    ; wire estimate
Cw_pre_n pre_n  vss 10f    ; wire estimate
Cbp_p    pre_p  vss 10f    ; MIM bottom plate estimate
Cbp_n    pre_n  vss 10f    ; MIM bottom plate estimate

.ends cml_driver
