* ============================================================================
* varactor.sp   three-slice MOS varactor on one winding
* ============================================================================
* Each slice is an inversion-mode NMOS whose gate is AC-coupled to the tank
* and biased from its own vb line, while source and drain sit on vtune. The
* three gate biases are staggered, so the slices switch over in turn and the
* slope of C against vtune stays nearly flat across the window.
* The back bias from vtune puts the capacitance step at about 0.5 V of
* gate-to-vtune voltage, so the biases sit high (2/3, 5/6 and 1 times vdd).
* No bias can rise above vdd, so the top slice is 0.35 um long instead: its
* threshold is about 80 mV lower than at 0.18 um, which moves its step up
* toward the top of the window.

.subckt varactor a b vtune vb0 vb1 vb2 vss

* slice 0, side a
XCa0  a    ga0  cap_cmim w=26u l=26u            ; coupling, 1 pF
XMa0  vtune ga0 vtune vss sg13_lv_nmos w=64u l=0.18u ng=64 rfmode=1 ; bottom of the window, also at ff
XRa0  ga0  vb0  vss rppd w=0.5u l=96u           ; 50 kohm, light tank load

* slice 1, side a
XCa1  a    ga1  cap_cmim w=26u l=26u
XMa1  vtune ga1 vtune vss sg13_lv_nmos w=24u l=0.18u ng=24 rfmode=1 ; small, the slices overlap mid-window
XRa1  ga1  vb1  vss rppd w=0.5u l=96u

* slice 2, side a
XCa2  a    ga2  cap_cmim w=26u l=26u
XMa2  vtune ga2 vtune vss sg13_lv_nmos w=50u l=0.35u ng=50 rfmode=1 ; long for a lower threshold
XRa2  ga2  vb2  vss rppd w=0.5u l=96u

* slice 0, side b
XCb0  b    gb0  cap_cmim w=26u l=26u
XMb0  vtune gb0 vtune vss sg13_lv_nmos w=64u l=0.18u ng=64 rfmode=1
XRb0  gb0  vb0  vss rppd w=0.5u l=96u

* slice 1, side b
XCb1  b    gb1  cap_cmim w=26u l=26u
XMb1  vtune gb1 vtune vss sg13_lv_nmos w=24u l=0.18u ng=24 rfmode=1
XRb1  gb1  vb1  vss rppd w=0.5u l=96u

* slice 2, side b
XCb2  b    gb2  cap_cmim w=26u l=26u
XMb2  vtune gb2 vtune vss sg13_lv_nmos w=50u l=0.35u ng=50 rfmode=1
XRb2  gb2  vb2  vss rppd w=0.5u l=96u

* wire estimates
Cw_a  a    vss  6f                              ; wire estimate
Cw_b  b    vss  6f                              ; wire estimate

.ends varactor
