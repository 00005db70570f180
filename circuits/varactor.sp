* ============================================================================
* varactor.sp   three-slice MOS varactor on one winding
* ============================================================================
* Each slice is an inversion-mode NMOS whose gate is AC-coupled to the tank
* and biased from its own vb line. Source and drain sit on vch, the tune
* follower's output one threshold below vtune, so the gate biases are low
* fixed taps of the reference (0.46, 0.63 and 0.88 V). They are staggered,
* so the slices switch over in turn and the slope of C against vtune stays
* nearly flat across the window. The top slice is 0.35 um long, and its
* lower threshold puts its step at the top of the window.
*
* Most of the tank's loss outside the coil sits in these slices, and most of
* it in the long top slice, whose loss and tuning come together. Port
* admittance sweeps at tt (low mode, code 3, vtune 0.60 V) gave the sizes:
* 4 um fingers on the bottom slice raise the modal Q and keep its span, while
* wider fingers on the top slice trade span for Q one for one; a larger
* coupling capacitor adds span to every slice at some Q.
*
* Each gate resistor has a transmission gate beside it, closed by set (the
* logic's gate_set) while the core is off and for four reference cycles
* after it starts. The core's start lifts
* the primary's common mode by about 0.4 V, and through the coupling
* capacitor it lifted the gates 0.31 V above their taps, from where they came
* back through 100 kohm in about 150 ns: the low-mode frequency stood 1.9 to
* 2.3 % low when the detector started after a wake
* (doc/failures/relock-gate-kick.md). Closed, the pair's 1 to 2 kohm (an
* estimate from its size) brings each gate to its tap within a few ns.

.subckt varactor a b vch vb0 vb1 vb2 set setb vdd vss

* slice 0, side a
XCa0  a    ga0  cap_cmim w=32u l=32u            ; coupling, 1.5 pF: more of each slice's step reaches the tank
XMa0  vch  ga0 vch  vss sg13_lv_nmos w=64u l=0.18u ng=16 rfmode=1 ; bottom of the window, also at ff; 4 um fingers, fewer drains to lose through
XRa0  ga0  vb0  vss rhigh w=0.5u l=33.8u         ; 100 kohm, light tank load; short rhigh, little capacitance on the gate
XSa0n ga0 set  vb0 vss sg13_lv_nmos w=1u l=0.13u ; small, little stray on the gate; the lower taps
XSa0p ga0 setb vb0 vdd sg13_lv_pmos w=2u l=0.13u ; passes the 0.9 V tap, where the NMOS is weak

* slice 1, side a
XCa1  a    ga1  cap_cmim w=32u l=32u
XMa1  vch  ga1 vch  vss sg13_lv_nmos w=40u l=0.18u ng=40 rfmode=1 ; small, the slices overlap mid-window; the cheapest span in Q
XRa1  ga1  vb1  vss rhigh w=0.5u l=33.8u
XSa1n ga1 set  vb1 vss sg13_lv_nmos w=1u l=0.13u
XSa1p ga1 setb vb1 vdd sg13_lv_pmos w=2u l=0.13u

* slice 2, side a
XCa2  a    ga2  cap_cmim w=32u l=32u
XMa2  vch  ga2 vch  vss sg13_lv_nmos w=50u l=0.35u ng=50 rfmode=1 ; long for a lower threshold
XRa2  ga2  vb2  vss rhigh w=0.5u l=33.8u
XSa2n ga2 set  vb2 vss sg13_lv_nmos w=1u l=0.13u
XSa2p ga2 setb vb2 vdd sg13_lv_pmos w=2u l=0.13u

* slice 0, side b
XCb0  b    gb0  cap_cmim w=32u l=32u
XMb0  vch  gb0 vch  vss sg13_lv_nmos w=64u l=0.18u ng=16 rfmode=1
XRb0  gb0  vb0  vss rhigh w=0.5u l=33.8u
XSb0n gb0 set  vb0 vss sg13_lv_nmos w=1u l=0.13u
XSb0p gb0 setb vb0 vdd sg13_lv_pmos w=2u l=0.13u

* slice 1, side b
XCb1  b    gb1  cap_cmim w=32u l=32u
XMb1  vch  gb1 vch  vss sg13_lv_nmos w=40u l=0.18u ng=40 rfmode=1
XRb1  gb1  vb1  vss rhigh w=0.5u l=33.8u
XSb1n gb1 set  vb1 vss sg13_lv_nmos w=1u l=0.13u
XSb1p gb1 setb vb1 vdd sg13_lv_pmos w=2u l=0.13u

* slice 2, side b
XCb2  b    gb2  cap_cmim w=32u l=32u
XMb2  vch  gb2 vch  vss sg13_lv_nmos w=50u l=0.35u ng=50 rfmode=1
XRb2  gb2  vb2  vss rhigh w=0.5u l=33.8u
XSb2n gb2 set  vb2 vss sg13_lv_nmos w=1u l=0.13u
XSb2p gb2 setb vb2 vdd sg13_lv_pmos w=2u l=0.13u

* wire estimates
Cw_a  a    vss  6f                              ; wire estimate
Cw_b  b    vss  6f                              ; wire estimate

.ends varactor
