* ============================================================================
* cp.sp   current-steering charge pump with 3-bit trim
* ============================================================================
.subckt cp up upb dn dnb t0 t1 t2 en out ibias vdd vss

* ----------------------------------------------------------------------------
* Reference and amplifier bias
* ----------------------------------------------------------------------------
XMref  ibias ibias vss vss  sg13_lv_nmos w=20u l=1u ng=2   ; unit cell, 50 uA at about 0.15 V overdrive
XMbn   vbp   ibias vss vss  sg13_lv_nmos w=8u  l=1u ng=1   ; 20 uA into the PMOS bias diode
XMbp   vbp   vbp   vdd vdd  sg13_lv_pmos w=8u  l=1u ng=1   ; PMOS tail bias for both amplifiers

* ----------------------------------------------------------------------------
* Enable and trim decode
* ----------------------------------------------------------------------------
XMeip  enb  en   vdd vdd    sg13_lv_pmos w=1u l=0.13u      ; minimum logic, static inputs
XMein  enb  en   vss vss    sg13_lv_nmos w=0.5u l=0.13u
XMebp  en_s enb  vdd vdd    sg13_lv_pmos w=1u l=0.13u
XMebn  en_s enb  vss vss    sg13_lv_nmos w=0.5u l=0.13u

XMa0p1 s0b t0   vdd vdd     sg13_lv_pmos w=1u l=0.13u      ; NAND(t0, en), minimum logic
XMa0p2 s0b en   vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMa0n1 s0b t0   a0  vss     sg13_lv_nmos w=1u l=0.13u
XMa0n2 a0  en   vss vss     sg13_lv_nmos w=1u l=0.13u
XMi0p  s0  s0b  vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMi0n  s0  s0b  vss vss     sg13_lv_nmos w=0.5u l=0.13u

XMa1p1 s1b t1   vdd vdd     sg13_lv_pmos w=1u l=0.13u      ; NAND(t1, en)
XMa1p2 s1b en   vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMa1n1 s1b t1   a1  vss     sg13_lv_nmos w=1u l=0.13u
XMa1n2 a1  en   vss vss     sg13_lv_nmos w=1u l=0.13u
XMi1p  s1  s1b  vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMi1n  s1  s1b  vss vss     sg13_lv_nmos w=0.5u l=0.13u

XMa2p1 s2b t2   vdd vdd     sg13_lv_pmos w=1u l=0.13u      ; NAND(t2, en)
XMa2p2 s2b en   vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMa2n1 s2b t2   a2  vss     sg13_lv_nmos w=1u l=0.13u
XMa2n2 a2  en   vss vss     sg13_lv_nmos w=1u l=0.13u
XMi2p  s2  s2b  vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMi2n  s2  s2b  vss vss     sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Source gate switches
* ----------------------------------------------------------------------------
* A disabled group has its gate tied to its own rail, so the sources are off
* in standby and the replica draws nothing either.
XMgnb  gnb en_s  ibias vss  sg13_lv_nmos w=2u l=0.13u       ; pass, static node
XMgnb0 gnb enb   vss vss    sg13_lv_nmos w=1u l=0.13u       ; clamp, only holds a gate
XMgpb  gpb enb   vgp vdd    sg13_lv_pmos w=4u l=0.13u       ; PMOS pass, wider for its low overdrive
XMgpb0 gpb en_s  vdd vdd    sg13_lv_pmos w=1u l=0.13u
XMgn0  gn0 s0    ibias vss  sg13_lv_nmos w=2u l=0.13u
XMgn00 gn0 s0b   vss vss    sg13_lv_nmos w=1u l=0.13u
XMgp0  gp0 s0b   vgp vdd    sg13_lv_pmos w=4u l=0.13u
XMgp00 gp0 s0    vdd vdd    sg13_lv_pmos w=1u l=0.13u
XMgn1  gn1 s1    ibias vss  sg13_lv_nmos w=2u l=0.13u
XMgn10 gn1 s1b   vss vss    sg13_lv_nmos w=1u l=0.13u
XMgp1  gp1 s1b   vgp vdd    sg13_lv_pmos w=4u l=0.13u
XMgp10 gp1 s1    vdd vdd    sg13_lv_pmos w=1u l=0.13u
XMgn2  gn2 s2    ibias vss  sg13_lv_nmos w=2u l=0.13u
XMgn20 gn2 s2b   vss vss    sg13_lv_nmos w=1u l=0.13u
XMgp2  gp2 s2b   vgp vdd    sg13_lv_pmos w=4u l=0.13u
XMgp20 gp2 s2    vdd vdd    sg13_lv_pmos w=1u l=0.13u
XMenvg vgp en_s  vdd vdd    sg13_lv_pmos w=2u l=0.13u       ; parks the matching amplifier output

* ----------------------------------------------------------------------------
* Current sources, 50 uA a unit
* ----------------------------------------------------------------------------
XMnb   ndb gnb vss vss      sg13_lv_nmos w=60u  l=1u ng=6    ; 3 units, always on
XMn0   nd0 gn0 vss vss      sg13_lv_nmos w=20u  l=1u ng=2    ; t0, 1 unit, same fingers as the diode
XMn1   nd1 gn1 vss vss      sg13_lv_nmos w=40u  l=1u ng=4    ; t1, 2 units
XMn2   nd2 gn2 vss vss      sg13_lv_nmos w=80u  l=1u ng=8    ; t2, 4 units
XMpb   pub gpb vdd vdd      sg13_lv_pmos w=120u l=1u ng=12   ; 3 units, sized for 0.25 V of headroom at ss
XMp0   pu0 gp0 vdd vdd      sg13_lv_pmos w=40u  l=1u ng=4    ; t0, 1 unit
XMp1   pu1 gp1 vdd vdd      sg13_lv_pmos w=80u  l=1u ng=8    ; t1, 2 units
XMp2   pu2 gp2 vdd vdd      sg13_lv_pmos w=160u l=1u ng=16   ; t2, 4 units

* ----------------------------------------------------------------------------
* Steering switch drivers
* ----------------------------------------------------------------------------
* en enters at the NAND, so a disabled pump steers both sources to the
* replica node whatever the detector holds. Both sides start from the same
* NAND and switch the replica ahead of the output, which keeps the up and dn
* windows equal. A NAND on the up output switch and a NOR on the dn one gave
* a static phase offset of about 50 ps. upb and dnb are not used.
XMuo1  upn  up   vdd vdd     sg13_lv_pmos w=4u  l=0.13u     ; NAND(up, en), same as the dn side
XMuo2  upn  en_s vdd vdd     sg13_lv_pmos w=4u  l=0.13u
XMuo3  upn  up   uo  vss     sg13_lv_nmos w=6u  l=0.13u
XMuo4  uo   en_s vss vss     sg13_lv_nmos w=6u  l=0.13u
XMur1  gur  upn  vdd vdd     sg13_lv_pmos w=8u  l=0.13u     ; replica switch gate
XMur2  gur  upn  vss vss     sg13_lv_nmos w=4u  l=0.13u
XMuo5  guo  gur  vdd vdd     sg13_lv_pmos w=14u l=0.13u     ; output switch gate, pull-up sized to match the dn pulse
XMuo6  guo  gur  vss vss     sg13_lv_nmos w=4u  l=0.13u
XMdr1  gdr  dn   vdd vdd     sg13_lv_pmos w=4u  l=0.13u     ; NAND(dn, en), drives the replica switch gate
XMdr2  gdr  en_s vdd vdd     sg13_lv_pmos w=4u  l=0.13u
XMdr3  gdr  dn   dr  vss     sg13_lv_nmos w=6u  l=0.13u
XMdr4  dr   en_s vss vss     sg13_lv_nmos w=6u  l=0.13u
XMdo1  gdo  gdr  vdd vdd     sg13_lv_pmos w=6u  l=0.13u     ; output switch gate, pull-down sized to match the up pulse
XMdo2  gdo  gdr  vss vss     sg13_lv_nmos w=2u  l=0.13u

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Every source group has its own switches, sized in proportion to its units,
* so every unit and the replica see the same switch drop at any trim.
XMsuob out  guo pub vdd     sg13_lv_pmos w=4.8u l=0.15u ng=3  ; 1.6 um a unit, gate-drain leakage in standby sets the total
XMsurb vrep gur pub vdd     sg13_lv_pmos w=4.8u l=0.15u ng=3
XMsuo0 out  guo pu0 vdd     sg13_lv_pmos w=1.6u l=0.15u ng=1
XMsur0 vrep gur pu0 vdd     sg13_lv_pmos w=1.6u l=0.15u ng=1
XMsuo1 out  guo pu1 vdd     sg13_lv_pmos w=3.2u l=0.15u ng=2
XMsur1 vrep gur pu1 vdd     sg13_lv_pmos w=3.2u l=0.15u ng=2
XMsuo2 out  guo pu2 vdd     sg13_lv_pmos w=6.4u l=0.15u ng=4
XMsur2 vrep gur pu2 vdd     sg13_lv_pmos w=6.4u l=0.15u ng=4
XMsdob out  gdo ndb vss     sg13_lv_nmos w=2.4u l=0.15u ng=3  ; 0.8 um a unit
XMsdrb vrep gdr ndb vss     sg13_lv_nmos w=2.4u l=0.15u ng=3
XMsdo0 out  gdo nd0 vss     sg13_lv_nmos w=0.8u l=0.15u ng=1
XMsdr0 vrep gdr nd0 vss     sg13_lv_nmos w=0.8u l=0.15u ng=1
XMsdo1 out  gdo nd1 vss     sg13_lv_nmos w=1.6u l=0.15u ng=2
XMsdr1 vrep gdr nd1 vss     sg13_lv_nmos w=1.6u l=0.15u ng=2
XMsdo2 out  gdo nd2 vss     sg13_lv_nmos w=3.2u l=0.15u ng=4
XMsdr2 vrep gdr nd2 vss     sg13_lv_nmos w=3.2u l=0.15u ng=4

* ----------------------------------------------------------------------------
* Matching replica, one unit
* ----------------------------------------------------------------------------
XMrp   rpu gpb vdd vdd      sg13_lv_pmos w=40u l=1u ng=4     ; one source unit
XMrps  vx  vss rpu vdd      sg13_lv_pmos w=1.6u l=0.15u ng=1  ; one unit of switch
XMrns  vx  vdd rnd vss      sg13_lv_nmos w=0.8u l=0.15u ng=1
XMrn   rnd gnb vss vss      sg13_lv_nmos w=20u l=1u ng=2     ; one sink unit

* The replica node is a high-impedance node inside the matching loop, which
* rang with the amplifier's own pole. Tying it to vrep through 40 kohm sets a
* far pole there and leaves the loop a single dominant pole at vgp. The
* buffer's offset over this resistor is a matching error, so it is not smaller.
XRx    vx  vrep vss         rppd w=1u l=155.4u             ; 40 kohm

* ----------------------------------------------------------------------------
* Replica buffer, vrep follows out
* ----------------------------------------------------------------------------
* Complementary input pairs in parallel, because no single pair covers the
* 0.35 to 0.85 V window at 1.14 V.
XMan1  an1 out  atn vss     sg13_lv_nmos w=4u l=0.5u       ; NMOS pair, weak inversion for the low inputs
XMan2  vrep vrep atn vss    sg13_lv_nmos w=4u l=0.5u
XMant  atn ibias vss vss    sg13_lv_nmos w=8u l=1u         ; 20 uA tail
XMal1  an1 an1  vdd vdd     sg13_lv_pmos w=4u l=0.5u       ; mirror load
XMal2  vrep an1 vdd vdd     sg13_lv_pmos w=4u l=0.5u
XMap1  ap1 out  atp vdd     sg13_lv_pmos w=8u l=0.5u       ; PMOS pair, twice the NMOS width for equal gm
XMap2  vrep vrep atp vdd    sg13_lv_pmos w=8u l=0.5u
XMapt  atp vbp  vdd vdd     sg13_lv_pmos w=8u l=1u         ; 20 uA tail
XMam1  ap1 ap1  vss vss     sg13_lv_nmos w=2u l=0.5u       ; mirror load
XMam2  vrep ap1 vss vss     sg13_lv_nmos w=2u l=0.5u
XCrep  vrep vss             cap_cmim w=36.5u l=36.5u        ; 2 pF holds vrep through the steering pulses

* ----------------------------------------------------------------------------
* Matching amplifier, vx against out drives the PMOS gates
* ----------------------------------------------------------------------------
XMbn1  bn1 vx   btn vss     sg13_lv_nmos w=4u l=0.5u       ; same amplifier as the buffer
XMbn2  vgp out  btn vss     sg13_lv_nmos w=4u l=0.5u
XMbnt  btn ibias vss vss    sg13_lv_nmos w=8u l=1u         ; 20 uA tail
XMbl1  bn1 bn1  vdd vdd     sg13_lv_pmos w=4u l=0.5u
XMbl2  vgp bn1  vdd vdd     sg13_lv_pmos w=4u l=0.5u
XMbp1  bp1 vx   btp vdd     sg13_lv_pmos w=8u l=0.5u
XMbp2  vgp out  btp vdd     sg13_lv_pmos w=8u l=0.5u
XMbpt  btp vbp  vdd vdd     sg13_lv_pmos w=8u l=1u         ; 20 uA tail
XMbm1  bp1 bp1  vss vss     sg13_lv_nmos w=2u l=0.5u
XMbm2  vgp bp1  vss vss     sg13_lv_nmos w=2u l=0.5u
XCgp   vgp vdd              cap_cmim w=51.6u l=51.6u        ; 4 pF dominant pole, 1 pF rang at ff and -40 C

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_out  out  vss 20f  ; wire estimate
Cw_pub  pub  vss 8f   ; wire estimate
Cw_pu0  pu0  vss 5f   ; wire estimate
Cw_pu1  pu1  vss 6f   ; wire estimate
Cw_pu2  pu2  vss 8f   ; wire estimate
Cw_ndb  ndb  vss 8f   ; wire estimate
Cw_nd0  nd0  vss 5f   ; wire estimate
Cw_nd1  nd1  vss 6f   ; wire estimate
Cw_nd2  nd2  vss 8f   ; wire estimate
Cw_vrep vrep vss 10f  ; wire estimate
Cw_vgp  vgp  vss 10f  ; wire estimate
Cw_gn   ibias vss 10f ; wire estimate
Cw_upn  upn  vss 3f   ; wire estimate
Cw_guo  guo  vss 5f   ; wire estimate
Cw_gur  gur  vss 5f   ; wire estimate
Cw_gdo  gdo  vss 5f   ; wire estimate
Cw_gdr  gdr  vss 5f   ; wire estimate

.ends cp
