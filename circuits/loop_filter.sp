* ============================================================================
* loop_filter.sp   third-order passive loop filter with preset
* ============================================================================
.subckt loop_filter in out preset vmid vss

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
XR1  in   zero vss  rppd     w=1u    l=19.19u     ; 5 kohm, 257 ohm/um plus 70 ohm of heads. With the trim table's loop gain it puts the crossover near 3.1 MHz, so the bandwidth spans 2.7 to 6.4 MHz over the gain spread
XC1  zero vss       cap_cmim w=230.9u l=230.9u    ; 80 pF, the zero near 0.4 MHz. That is a fifth of the crossover at the lowest loop gain, so the margin there stays above 60 deg
XC2  in   vss       cap_cmim w=24.15u l=24.15u    ; 0.9 pF at 1.5 fF/um2 with edge and wire. C2, C3 and the load on vtune add to 2.5 pF below the third pole, which puts the R1-C2 pole near 13 MHz, over three times the highest crossover
XR3  in   out  vss  rppd     w=1u    l=8.48u      ; 2.25 kohm, 257 ohm/um plus heads. With C3 and the 80 fF of the follower's gate it puts the third pole near 45 MHz (37 to 55 MHz over the corners), and its noise stays near 0.05 ps
XC3  out  vss       cap_cmim w=31.31u l=31.31u    ; 1.5 pF, most of the capacitance behind R1. A large C3 lets R3 stay small for the same pole, and R3's noise reaches vtune scaled by C2 over the whole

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
