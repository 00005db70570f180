* ============================================================================
* loop_filter.sp   third-order passive loop filter with preset
* ============================================================================
.subckt loop_filter in out preset vmid vss

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
XR1  in   zero vss  rppd     w=1u    l=19.19u     ; 5 kohm, 257 ohm/um plus 70 ohm of heads. With the trim table's loop gain it puts the crossover near 3.1 MHz, so the bandwidth spans 2.7 to 6.4 MHz over the gain spread
XC1  zero vss       cap_cmim w=230.9u l=230.9u    ; 80 pF, the zero near 0.4 MHz. That is a fifth of the crossover at the lowest loop gain, so the margin there stays above 60 deg
XC2  in   vss       cap_cmim w=27.98u l=27.98u    ; 1.2 pF. C2, C3 and the load on vtune add to 2.2 pF below the third pole, which puts the R1-C2 pole near 15 MHz, four times the highest crossover
XR3  in   out  vss  rppd     w=1u    l=13.35u     ; 3.5 kohm. With C3 and the 80 fF of the follower's gate it puts the third pole near 44 MHz (36 to 54 MHz over the corners), 13 dB down at the reference
XC3  out  vss       cap_cmim w=24.78u l=24.78u    ; 0.95 pF, most of the capacitance behind R1. R3's noise reaches vtune scaled by C2 over the whole, and a large C3 lets R3 stay small for the same pole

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
