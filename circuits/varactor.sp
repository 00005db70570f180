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
* Each gate resistor has a transmission gate in series at its tap end,
* opened by hold while the core is off after it has run (standby and the
* hold of a mode change). The core's start and stop move the primary's
* common mode by about 0.43 V (0.08 V off, 0.51 V in low mode and 0.36 V in
* high mode at tt), and each gate follows it through its coupling capacitor.
* A gate left on its resistor came back to its tap over about 150 ns after
* every start and pushed its charge into the tap's filter, which keeps it for
* 16 us: the frequency stood 0.55 % (high mode) and 0.65 % (low mode) off at
* the end of the run-up after a wake (doc/failures/relock-gate-kick.md). Held
* open, each coupling capacitor keeps the charge it had while running, and the
* gate comes back to its tap with the common mode.
*
* A second transmission gate ties each gate to its tap, closed by set from
* power-up until four reference cycles after the core's first start, while
* the gates have no charge of their own to keep.

.subckt varactor a b vch vb0 vb1 vb2 set setb hold holdb vdd vss

* slice 0, side a
XCa0  a    ga0  cap_cmim w=32u l=32u            ; coupling, 1.5 pF: more of each slice's step reaches the tank
XMa0  vch  ga0 vch  vss sg13_lv_nmos w=64u l=0.18u ng=16 rfmode=1 ; bottom of the window, also at ff; 4 um fingers, fewer drains to lose through
XRa0  ga0  ra0  vss rhigh w=0.5u l=33.8u         ; 100 kohm, light tank load; short rhigh, little capacitance on the gate
XHa0n ra0 holdb vb0 vss sg13_lv_nmos w=1u l=0.13u       ; opens while the core is off after it has run
XHa0p ra0 hold  vb0 vdd sg13_lv_pmos w=2u l=0.13u
XSa0n ga0 set  vb0 vss sg13_lv_nmos w=1u l=0.13u ; small, little stray on the gate; the lower taps
XSa0p ga0 setb vb0 vdd sg13_lv_pmos w=2u l=0.13u ; passes the 0.9 V tap, where the NMOS is weak

* slice 1, side a
XCa1  a    ga1  cap_cmim w=32u l=32u
XMa1  vch  ga1 vch  vss sg13_lv_nmos w=40u l=0.18u ng=40 rfmode=1 ; small, the slices overlap mid-window; the cheapest span in Q
XRa1  ga1  ra1  vss rhigh w=0.5u l=33.8u
XHa1n ra1 holdb vb1 vss sg13_lv_nmos w=1u l=0.13u
XHa1p ra1 hold  vb1 vdd sg13_lv_pmos w=2u l=0.13u
XSa1n ga1 set  vb1 vss sg13_lv_nmos w=1u l=0.13u
XSa1p ga1 setb vb1 vdd sg13_lv_pmos w=2u l=0.13u

* slice 2, side a
XCa2  a    ga2  cap_cmim w=32u l=32u
XMa2  vch  ga2 vch  vss sg13_lv_nmos w=50u l=0.35u ng=50 rfmode=1 ; long for a lower threshold
XRa2  ga2  ra2  vss rhigh w=0.5u l=33.8u
XHa2n ra2 holdb vb2 vss sg13_lv_nmos w=1u l=0.13u
XHa2p ra2 hold  vb2 vdd sg13_lv_pmos w=2u l=0.13u
XSa2n ga2 set  vb2 vss sg13_lv_nmos w=1u l=0.13u
XSa2p ga2 setb vb2 vdd sg13_lv_pmos w=2u l=0.13u

* slice 0, side b
XCb0  b    gb0  cap_cmim w=32u l=32u
XMb0  vch  gb0 vch  vss sg13_lv_nmos w=64u l=0.18u ng=16 rfmode=1
XRb0  gb0  rb0  vss rhigh w=0.5u l=33.8u
XHb0n rb0 holdb vb0 vss sg13_lv_nmos w=1u l=0.13u
XHb0p rb0 hold  vb0 vdd sg13_lv_pmos w=2u l=0.13u
XSb0n gb0 set  vb0 vss sg13_lv_nmos w=1u l=0.13u
XSb0p gb0 setb vb0 vdd sg13_lv_pmos w=2u l=0.13u

* slice 1, side b
XCb1  b    gb1  cap_cmim w=32u l=32u
XMb1  vch  gb1 vch  vss sg13_lv_nmos w=40u l=0.18u ng=40 rfmode=1
XRb1  gb1  rb1  vss rhigh w=0.5u l=33.8u
XHb1n rb1 holdb vb1 vss sg13_lv_nmos w=1u l=0.13u
XHb1p rb1 hold  vb1 vdd sg13_lv_pmos w=2u l=0.13u
XSb1n gb1 set  vb1 vss sg13_lv_nmos w=1u l=0.13u
XSb1p gb1 setb vb1 vdd sg13_lv_pmos w=2u l=0.13u

* slice 2, side b
XCb2  b    gb2  cap_cmim w=32u l=32u
XMb2  vch  gb2 vch  vss sg13_lv_nmos w=50u l=0.35u ng=50 rfmode=1
XRb2  gb2  rb2  vss rhigh w=0.5u l=33.8u
XHb2n rb2 holdb vb2 vss sg13_lv_nmos w=1u l=0.13u
XHb2p rb2 hold  vb2 vdd sg13_lv_pmos w=2u l=0.13u
XSb2n gb2 set  vb2 vss sg13_lv_nmos w=1u l=0.13u
XSb2p gb2 setb vb2 vdd sg13_lv_pmos w=2u l=0.13u

* wire estimates
Cw_a  a    vss  6f                              ; wire estimate
Cw_b  b    vss  6f                              ; wire estimate

.ends varactor
