* ============================================================================
* loop_filter.sp   third-order passive loop filter with preset
* ============================================================================
.subckt loop_filter in out preset vmid vss

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
XR1  in   zero vss  rppd     w=1u    l=19.19u     ; 5 kohm, rppd at 257 ohm/um plus 70 ohm of heads
XC1  zero vss       cap_cmim w=230.9u l=230.9u    ; 80 pF
XC2  in   vss       cap_cmim w=46.13u l=46.13u    ; 3.2 pF
XR3  in   out  vss  rppd     w=1u    l=3.62u      ; 1 kohm: the varactors' 1 to 2.3 pF on vtune put the third pole near 30 MHz at 2 kohm
XC3  out  vss       cap_cmim w=12.44u l=12.44u    ; 0.25 pF, the varactors' own load on vtune is the rest of the third pole

* ----------------------------------------------------------------------------
* Preset switches to vmid
* ----------------------------------------------------------------------------
* Every capacitor node gets its own switch, so that C1 charges straight from
* vmid and not through R1.
XMs1 zero preset vmid vss sg13_lv_nmos w=8u l=0.3u ng=2   ; about 1 kohm at ss, long for off leakage
XMs2 in   preset vmid vss sg13_lv_nmos w=2u l=0.3u ng=1
XMs3 out  preset vmid vss sg13_lv_nmos w=2u l=0.3u ng=1

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_in   in   vss 20f  ; wire estimate
Cw_zero zero vss 30f  ; wire estimate
Cw_out  out  vss 20f  ; wire estimate
Cw_vmid vmid vss 20f  ; wire estimate

.ends loop_filter
