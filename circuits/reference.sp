* ============================================================================
* reference.sp   current-mode bandgap with varactor bias taps
* ============================================================================
.subckt reference en vb0 vb1 vb2 vref fast hold vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMe1  enb   en    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u          ; minimum logic, static input
XMe2  enb   en    vss  vss  sg13_lv_nmos w=0.5u l=5u             ; long, its leakage sets standby current at 125 C

* ----------------------------------------------------------------------------
* Bandgap core, 15.7 uA a branch
* ----------------------------------------------------------------------------
* Each branch carries dVbe/R1 through its diode and Vbe/R2 through its R2, so
* the sum is flat over temperature. The amplifier holds da and db equal.
XM1   pa    g     vdd  vdd  sg13_lv_pmos w=48u l=2u ng=4         ; moderate inversion, same cell as XM3
XM2   pb    g     vdd  vdd  sg13_lv_pmos w=48u l=2u ng=4
XMc1  da    vc    pa   pa   sg13_lv_pmos w=48u l=2u ng=4         ; wide, has only 0.08 V across it at -40 C
XMc2  db    vc    pb   pb   sg13_lv_pmos w=48u l=2u ng=4
XQ1   da    da    vss  vss  npn13G2 Nx=1                         ; unit diode, lowest Vbe of the kit devices
XQ2   dq    dq    vss  vss  npn13G2 Nx=8                         ; 8:1 area, dVbe 54 mV at 27 C
XR1   db    dq    vss  rppd w=1u l=41.3u                         ; 10.7 kohm, sets the PTAT share (5 uA)
XR2a  da    vss   vss  rppd w=1u l=257.9u                        ; 66.5 kohm, CTAT share, ratio to R1 sets the TC
XR2b  db    vss   vss  rppd w=1u l=257.9u                        ; matches XR2a

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* vc is taken from the string top (sb2, vb2 ahead of its filter) through a
* replica of the cascodes, so pa and pb sit at sb2 and XM1, XM2 and XM3 see
* the same drain voltage. This keeps the taps flat over supply. vc must never
* be pulled above sb2, because the XMcr well is tied to sb2.
XMcr  vc    vc    sb2  sb2  sg13_lv_pmos w=6u  l=2u  ng=2        ; cascode current density at 2 uA, same 3 um fingers
XMk   vc    nbias vss  vss  sg13_lv_nmos w=2u  l=4u  ng=2        ; 2 uA, two copies of XMnb, the same share of XM3 as before

* ----------------------------------------------------------------------------
* Amplifier, 16 uA tail
* ----------------------------------------------------------------------------
* g carries the gates of XM1, XM2 and XM3, roughly 15 pF. On a 1 uA tail the
* loop took microseconds to settle, so the tail is 16 copies of the former
* one. Every device is the former one repeated in fingers of the same width,
* so the pair, mirror and tail keep their current densities, om still sits
* at g and the offset, and with it every tap, moves by a fraction of a mV.
XMi1  om    db    tail vss  sg13_lv_nmos w=32u l=4u  ng=16       ; 2 um fingers as before, keeps the tail below g at -40 C
XMi2  g     da    tail vss  sg13_lv_nmos w=32u l=4u  ng=16
XMl1  om    om    vdd  vdd  sg13_lv_pmos w=48u l=4u  ng=16       ; 3 um fingers, mirror current density, so om sits at g
XMl2  g     om    vdd  vdd  sg13_lv_pmos w=48u l=4u  ng=16
XMt   tail  nbias vss  vss  sg13_lv_nmos w=16u l=4u  ng=16       ; 16 copies of XMnb, long for low leakage in standby
XM4   nbias g     vdd  vdd  sg13_lv_pmos w=3u  l=2u              ; 1 uA, 1/16 of XM1
XMnb  nbias nbias vss  vss  sg13_lv_nmos w=1u  l=4u
XCc   g     vdd   cap_cmim w=73u l=73u                           ; 8 pF, damps the loop at ff and -40 C

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The core also balances with both diodes off and only R2a and R2b carrying
* current, so the start-up watches the diode current itself. XQ3 copies the
* XQ1 current, and st pulls g and vc down until it exceeds about 1 uA. The
* PMOS diode on sc keeps XQ3 out of saturation, where it would load da.
XQ3   sc    da    vss  vss  npn13G2 Nx=1                         ; same size as XQ1
XMq1  sc    sc    vdd  vdd  sg13_lv_pmos w=4u   l=2u
XMq2  sd    sc    vdd  vdd  sg13_lv_pmos w=8u   l=2u             ; 2x copy of the diode current
XMw   sd    en    vss  vss  sg13_lv_nmos w=0.5u l=40u            ; 1.2 to 2.5 uA, release at a quarter of the XQ1 current
XMsp  sv    enb   vdd  vdd  sg13_lv_pmos w=1u   l=0.5u           ; cuts the inverter supply in standby
XMs1  st    sd    sv   vdd  sg13_lv_pmos w=1u   l=0.13u
XMs2  st    sd    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMs3  g     st    vss  vss  sg13_lv_nmos w=2u   l=1u             ; about 30x the former pull, core conducts within 0.1 us
XMs4  vc    st    vss  vss  sg13_lv_nmos w=0.5u l=1u             ; opens the core cascodes at start

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
XMx1  g     en    vdd  vdd  sg13_lv_pmos w=1u l=1u               ; long, its leakage into g offsets the loop at 125 C
XMx2  nbias enb   vss  vss  sg13_lv_nmos w=1u l=0.13u
XMx3  st    enb   vss  vss  sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Tap string, 236 uA
* ----------------------------------------------------------------------------
* The string carries sixteen copies of the core current through two equal
* strings in parallel, each an eighth of the first cut's resistance, so the
* taps keep their voltages and each tap's source resistance is 0.5 to 1.5
* kohm. With 14.7 uA and 8 to 20 kohm the taps sagged by 13 to 17 mV for
* 50 ns while the varactor gates recharged after the oscillator started.
* At start the string charges the three filter capacitors and the varactor
* gates, about 27 pF a tap, through its own resistance. With one string
* its time constant was an estimated 0.45 us at ss, too slow for 2 mV in
* 1 us, so the second string halves it. The halves are identical segments,
* so the taps stay within 0.5 mV of their former values at tt, ss and ff.
* The string current is fixed by the core, so resizing one resistor shifts
* the tap at its top and every tap above it by the same amount, and leaves
* the taps below it alone. XRta and XRtb are silicided poly, whose drop
* rises by about 3 mV/K per volt against the flat rppd drops, so vb0, vb1
* and vb2 share one positive slope while vref stays flat.
*
* sb2 is the string's top and the cascode bias. The taps sit 78 mV higher
* than a 0.18 um follower would need, to match its 0.35 um device, while
* the top stays where it was, because a higher top starves XM1 and XM3 at
* 125 C and 1.14 V (seen first as supply sensitivity of vb2).
XM3   ps    g     vdd  vdd  sg13_lv_pmos w=768u l=2u ng=64       ; 16 copies of XM1, 236 uA, also feeds XMcr
XMsw  sb2   enb   ps   vdd  sg13_lv_pmos w=128u l=0.13u ng=16    ; 9 mV drop at twice the current, stacks with XM3 in standby
XRs3a sb2   sb1   vss  rppd w=8u l=61u                           ; 2.1 kohm each half, vb2 - vb1 = 0.25 V
XRs3b sb2   sb1   vss  rppd w=8u l=61u
XRs2a sb1   sb0   vss  rppd w=8u l=41.41u                        ; 1.4 kohm each half, vb1 - vb0 = 0.17 V
XRs2b sb1   sb0   vss  rppd w=8u l=41.41u
XRs1a sb0   tilt  vss  rppd w=8u l=22.0u                         ; 0.73 kohm each half, trims vb0 - vref to 0.21 V
XRs1b sb0   tilt  vss  rppd w=8u l=22.0u
XRta  tilt  vref  vss  rsil w=4u l=538.13u                       ; 1 kohm each half, +0.35 mV/K on every tap above vref
XRtb  tilt  vref  vss  rsil w=4u l=538.13u
XRs0a vref  vss   vss  rppd w=8u l=61u                           ; 2.1 kohm each half, vref = 0.25 V
XRs0b vref  vss   vss  rppd w=8u l=61u

* ----------------------------------------------------------------------------
* String decoupling, 1 pF each
* ----------------------------------------------------------------------------
XCb2  sb2   vss   cap_cmim w=26u l=26u
XCb1  sb1   vss   cap_cmim w=26u l=26u
XCb0  sb0   vss   cap_cmim w=26u l=26u
XCr   vref  vss   cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Tap filters, 10 kHz
* ----------------------------------------------------------------------------
* The amplifier's noise from 100 kHz to 1 MHz reaches the gates, where the
* loop removes little of it. The gates draw no DC, so each tap is taken
* through a large resistor onto a MIM capacitor, a pole far below the loop
* bandwidth. A pass gate shorts each resistor until the start timer runs out,
* so the taps follow the string while the bandgap settles.
XRf2  sb2   vb2   vss  rhigh w=0.5u l=270u                       ; 0.8 Mohm with 20 pF, 10 kHz
XRf1  sb1   vb1   vss  rhigh w=0.5u l=270u
XRf0  sb0   vb0   vss  rhigh w=0.5u l=270u
XCf2  vb2   vss   cap_cmim w=115.5u l=115.5u                     ; 20 pF
XCf1  vb1   vss   cap_cmim w=115.5u l=115.5u
XCf0  vb0   vss   cap_cmim w=115.5u l=115.5u
XPn2  sb2   fast  vb2  vss  sg13_lv_nmos w=4u l=0.13u            ; 4 um, the 1 um pair barely passed vb1 at ss and -40 C
XPp2  sb2   hold  vb2  vdd  sg13_lv_pmos w=4u l=0.13u            ; passes the 0.92 V tap, where the NMOS is weak
XPn1  sb1   fast  vb1  vss  sg13_lv_nmos w=4u l=0.13u
XPp1  sb1   hold  vb1  vdd  sg13_lv_pmos w=4u l=0.13u
XPn0  sb0   fast  vb0  vss  sg13_lv_nmos w=4u l=0.13u
XPp0  sb0   hold  vb0  vdd  sg13_lv_pmos w=4u l=0.13u

* ----------------------------------------------------------------------------
* Start timer, about 2.3 us
* ----------------------------------------------------------------------------
* fast and hold drive the pass gates here and at the bias block's mirror
* filter. A filter that closes before its tap has settled holds the error
* for its 16 us, so the timer must outlast the taps' settling at every
* corner. The resistor is rppd, whose +170 ppm/K keeps the time nearly flat
* over temperature. The former rhigh (-2300 ppm/K) made the timer 4.0 us at
* ff and 125 C against 12.7 us at ss and -40 C.
XRd   en    dly   vss  rppd w=0.5u l=1540u                       ; 0.8 Mohm, long serpentine
XCd   dly   vss   cap_cmim w=57.7u l=57.7u                       ; 5 pF, crosses vdd/2 after 0.69 RC
XMdc  dly   enb   vss  vss  sg13_lv_nmos w=1u l=0.13u            ; clears the timer while disabled
XMf1  fast  dly   vdd  vdd  sg13_lv_pmos w=1u l=0.5u
XMf2  fast  dly   vss  vss  sg13_lv_nmos w=0.5u l=0.5u
XMh1  hold  fast  vdd  vdd  sg13_lv_pmos w=1u l=0.13u
XMh2  hold  fast  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_g    g    vss 10f  ; wire estimate
Cw_vc   vc   vss 10f  ; wire estimate
Cw_vb0  vb0  vss 20f  ; wire estimate
Cw_vb1  vb1  vss 20f  ; wire estimate
Cw_vb2  vb2  vss 20f  ; wire estimate
Cw_vref vref vss 20f  ; wire estimate

.ends reference
