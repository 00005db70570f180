* ============================================================================
* bank.sp   3-bit binary switched capacitor bank
* ============================================================================
* Each bit is a pair of MIM capacitors joined by an NMOS switch. The inner
* nodes are held at vss through rppd when the bit is on and at vdd when it
* is off, so the off switch sits on reverse-biased junctions with less
* capacitance and the tank swing can not forward-bias them.

.subckt bank a b b0 b1 b2 vdd vss

* bit 0, one LSB
XCa0  a    xa0  cap_cmim w=6.76u l=6.76u        ; 21.5 fF net step once the drawn switch's strip coupling is counted
XCb0  b    xb0  cap_cmim w=6.76u l=6.76u
XS0   xa0  b0   xb0  vss sg13_lv_nmos w=52u l=0.13u ng=26  ; bank Q of about 50 at 6.4 GHz; the low-mode modal Q needs it, the off capacitance costs no span
XRa0  xa0  nb0  vss rppd w=0.5u l=38u           ; 20 kohm
XRb0  xb0  nb0  vss rppd w=0.5u l=38u
XIp0  nb0  b0   vdd  vdd sg13_lv_pmos w=1u l=0.13u
XIn0  nb0  b0   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* bit 1, two LSB
XCa1  a    xa1  cap_cmim w=9.58u l=9.58u
XCb1  b    xb1  cap_cmim w=9.58u l=9.58u
XS1   xa1  b1   xb1  vss sg13_lv_nmos w=104u l=0.13u ng=52
XRa1  xa1  nb1  vss rppd w=0.5u l=38u
XRb1  xb1  nb1  vss rppd w=0.5u l=38u
XIp1  nb1  b1   vdd  vdd sg13_lv_pmos w=1u l=0.13u
XIn1  nb1  b1   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* bit 2, four LSB
XCa2  a    xa2  cap_cmim w=13.5u l=13.5u
XCb2  b    xb2  cap_cmim w=13.5u l=13.5u
XS2   xa2  b2   xb2  vss sg13_lv_nmos w=212u l=0.13u ng=106
XRa2  xa2  nb2  vss rppd w=0.5u l=38u
XRb2  xb2  nb2  vss rppd w=0.5u l=38u
XIp2  nb2  b2   vdd  vdd sg13_lv_pmos w=1u l=0.13u
XIn2  nb2  b2   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* fixed part, centres both bands at mid code
* The step is 0.55 of the first cut's, about 1.5 % a code, and the pad took
* over the capacitance the smaller bits gave up. It is split in two halves
* facing opposite ways, so a and b carry the same bottom plate load, and it
* gave up what the drawn bank and secondary driver add to the windings.
XCpa  a    b    cap_cmim w=6.7u l=6.7u
XCpb  b    a    cap_cmim w=6.7u l=6.7u

.ends bank
