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
* Trim group switches
* ----------------------------------------------------------------------------
* The sources run in standby too, steered into vrep, so the matching loop
* holds vgp and every source delivers its current from the first pulse after
* en rises. A group is switched by its trim bit alone: an NMOS pass on its
* sink gate, and a PMOS switch in series with its source. The PMOS gates stay
* on vgp, because a pass between vgp and the gates sat near its threshold at
* ss and -40 C and added a pole inside the matching loop.
XMt0p  u0b t0   vdd vdd     sg13_lv_pmos w=1u l=0.13u      ; trim bits, minimum logic
XMt0n  u0b t0   vss vss     sg13_lv_nmos w=0.5u l=0.13u
XMt0q  u0  u0b  vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMt0m  u0  u0b  vss vss     sg13_lv_nmos w=0.5u l=0.13u
XMt1p  u1b t1   vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMt1n  u1b t1   vss vss     sg13_lv_nmos w=0.5u l=0.13u
XMt1q  u1  u1b  vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMt1m  u1  u1b  vss vss     sg13_lv_nmos w=0.5u l=0.13u
XMt2p  u2b t2   vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMt2n  u2b t2   vss vss     sg13_lv_nmos w=0.5u l=0.13u
XMt2q  u2  u2b  vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMt2m  u2  u2b  vss vss     sg13_lv_nmos w=0.5u l=0.13u

XMgn0  gn0 u0    ibias vss  sg13_lv_nmos w=2u l=0.13u       ; pass, static node
XMgn00 gn0 u0b   vss vss    sg13_lv_nmos w=1u l=0.13u       ; clamp, only holds a gate
XMgn1  gn1 u1    ibias vss  sg13_lv_nmos w=2u l=0.13u
XMgn10 gn1 u1b   vss vss    sg13_lv_nmos w=1u l=0.13u
XMgn2  gn2 u2    ibias vss  sg13_lv_nmos w=2u l=0.13u
XMgn20 gn2 u2b   vss vss    sg13_lv_nmos w=1u l=0.13u

XMqb   qb  vss   vdd vdd    sg13_lv_pmos w=192u l=0.13u ng=48 ; 64 um a unit, 1.5 mV, so the sources keep their headroom
XMq0   q0  u0b   vdd vdd    sg13_lv_pmos w=64u l=0.13u ng=16
XMq1   q1  u1b   vdd vdd    sg13_lv_pmos w=128u l=0.13u ng=32
XMq2   q2  u2b   vdd vdd    sg13_lv_pmos w=256u l=0.13u ng=64

* ----------------------------------------------------------------------------
* Current sources, 50 uA a unit
* ----------------------------------------------------------------------------
XMnb   ndb ibias vss vss    sg13_lv_nmos w=60u  l=1u ng=6    ; 3 units, always on
XMn0   nd0 gn0 vss vss      sg13_lv_nmos w=20u  l=1u ng=2    ; t0, 1 unit, same fingers as the diode
XMn1   nd1 gn1 vss vss      sg13_lv_nmos w=40u  l=1u ng=4    ; t1, 2 units
XMn2   nd2 gn2 vss vss      sg13_lv_nmos w=80u  l=1u ng=8    ; t2, 4 units
XMpb   pub vgp   qb  vdd    sg13_lv_pmos w=120u l=1u ng=12   ; 3 units, sized for 0.25 V of headroom at ss
XMp0   pu0 vgp   q0  vdd    sg13_lv_pmos w=40u  l=1u ng=4    ; t0, 1 unit
XMp1   pu1 vgp   q1  vdd    sg13_lv_pmos w=80u  l=1u ng=8    ; t1, 2 units
XMp2   pu2 vgp   q2  vdd    sg13_lv_pmos w=160u l=1u ng=16   ; t2, 4 units

* ----------------------------------------------------------------------------
* Steering switch drivers
* ----------------------------------------------------------------------------
* en enters at the first gates, so a disabled pump steers both sources to
* the replica node whatever the detector holds. Both sides start from the same
* input edge and switch the replica ahead of the output, which keeps the up
* and dn windows equal. Drivers that took up through a NAND and dn through a
* NOR gave a static phase offset of about 50 ps. upb and dnb are not used.
*
* Each group has its own drivers, scaled to its units. While the pump runs, a
* group whose trim bit is low has both its switches open. At ff and 125 C its
* off sources otherwise leaked several microamps into out during every pulse,
* or into vrep, which the replica buffer can't absorb. In standby every group
* is closed to vrep as before, since floating source nodes raised the leakage
* into out at ss 125 C from 1.2 to 2.9 nA. The base group's gates keep their
* static inputs tied to the enabled level, so its delays equal the others'.

* group enables, static
XMha0   hb0   en_s   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u       ; NAND(en, not bit)
XMhb0   hb0   s0b    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhc0   hb0   en_s   xh0  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhd0   xh0   s0b    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhe0   h0    hb0    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhf0   h0    hb0    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMha1   hb1   en_s   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhb1   hb1   s1b    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhc1   hb1   en_s   xh1  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhd1   xh1   s1b    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhe1   h1    hb1    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhf1   h1    hb1    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMha2   hb2   en_s   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhb2   hb2   s2b    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhc2   hb2   en_s   xh2  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhd2   xh2   s2b    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhe2   h2    hb2    vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhf2   h2    hb2    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u

* base group, 3 units
XMuab  upnb   up     vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u       ; NAND(up, group enable)
XMubb  upnb   en_s   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMucb  upnb   up     xuab  vss  sg13_lv_nmos w=1.8u  l=0.13u
XMudb  xuab   en_s   vss   vss  sg13_lv_nmos w=1.8u  l=0.13u
XMueb  gurb   upnb   vdd   vdd  sg13_lv_pmos w=2.4u  l=0.13u       ; NAND(upn, hb), replica switch gate
XMufb  gurb   vdd    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMugb  gurb   upnb   xubb  vss  sg13_lv_nmos w=2.4u  l=0.13u
XMuhb  xubb   vdd    vss   vss  sg13_lv_nmos w=2.4u  l=0.13u
XMuib  guob   gurb   vdd   vdd  sg13_lv_pmos w=4.2u  l=0.13u       ; NAND(gur, hb), output switch gate
XMujb  guob   vdd    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMukb  guob   gurb   xucb  vss  sg13_lv_nmos w=2.4u  l=0.13u
XMulb  xucb   vdd    vss   vss  sg13_lv_nmos w=2.4u  l=0.13u
XMdab  xdab   vss    vdd   vdd  sg13_lv_pmos w=5.4u   l=0.13u       ; AOI21(dn and enable, h), replica switch gate, wide stack for a fast rise
XMdbb  gdrb   dn     xdab  vdd  sg13_lv_pmos w=2.7u   l=0.13u
XMdcb  gdrb   en_s   xdab  vdd  sg13_lv_pmos w=1.8u  l=0.13u
XMddb  gdrb   dn     xdbb  vss  sg13_lv_nmos w=1.8u  l=0.13u
XMdeb  xdbb   en_s   vss   vss  sg13_lv_nmos w=1.8u  l=0.13u
XMdfb  gdrb   vss    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMdgb  xdcb   vss    vdd   vdd  sg13_lv_pmos w=3.6u  l=0.13u       ; NOR(gdr, not bit), output switch gate
XMdhb  gdob   gdrb   xdcb  vdd  sg13_lv_pmos w=3.6u  l=0.13u
XMdib  gdob   gdrb   vss   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMdjb  gdob   vss    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u

* t0 group, 1 unit
XMua0  upn0   up     vdd   vdd  sg13_lv_pmos w=0.4u  l=0.13u
XMub0  upn0   s0     vdd   vdd  sg13_lv_pmos w=0.4u  l=0.13u
XMuc0  upn0   up     xua0  vss  sg13_lv_nmos w=0.6u  l=0.13u
XMud0  xua0   s0     vss   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMue0  gur0   upn0   vdd   vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMuf0  gur0   hb0    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMug0  gur0   upn0   xub0  vss  sg13_lv_nmos w=0.8u  l=0.13u
XMuh0  xub0   hb0    vss   vss  sg13_lv_nmos w=0.8u  l=0.13u
XMui0  guo0   gur0   vdd   vdd  sg13_lv_pmos w=1.4u  l=0.13u
XMuj0  guo0   hb0    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMuk0  guo0   gur0   xuc0  vss  sg13_lv_nmos w=0.8u  l=0.13u
XMul0  xuc0   hb0    vss   vss  sg13_lv_nmos w=0.8u  l=0.13u
XMda0  xda0   h0     vdd   vdd  sg13_lv_pmos w=1.8u   l=0.13u
XMdb0  gdr0   dn     xda0  vdd  sg13_lv_pmos w=0.9u   l=0.13u
XMdc0  gdr0   s0     xda0  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMdd0  gdr0   dn     xdb0  vss  sg13_lv_nmos w=0.6u  l=0.13u
XMde0  xdb0   s0     vss   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMdf0  gdr0   h0     vss   vss  sg13_lv_nmos w=0.15u l=0.13u
XMdg0  xdc0   s0b    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMdh0  gdo0   gdr0   xdc0  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMdi0  gdo0   gdr0   vss   vss  sg13_lv_nmos w=0.2u  l=0.13u
XMdj0  gdo0   s0b    vss   vss  sg13_lv_nmos w=0.15u l=0.13u

* t1 group, 2 units
XMua1  upn1   up     vdd   vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMub1  upn1   s1     vdd   vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMuc1  upn1   up     xua1  vss  sg13_lv_nmos w=1.2u  l=0.13u
XMud1  xua1   s1     vss   vss  sg13_lv_nmos w=1.2u  l=0.13u
XMue1  gur1   upn1   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMuf1  gur1   hb1    vdd   vdd  sg13_lv_pmos w=0.2u  l=0.13u
XMug1  gur1   upn1   xub1  vss  sg13_lv_nmos w=1.6u  l=0.13u
XMuh1  xub1   hb1    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u
XMui1  guo1   gur1   vdd   vdd  sg13_lv_pmos w=2.8u  l=0.13u
XMuj1  guo1   hb1    vdd   vdd  sg13_lv_pmos w=0.2u  l=0.13u
XMuk1  guo1   gur1   xuc1  vss  sg13_lv_nmos w=1.6u  l=0.13u
XMul1  xuc1   hb1    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u
XMda1  xda1   h1     vdd   vdd  sg13_lv_pmos w=3.6u   l=0.13u
XMdb1  gdr1   dn     xda1  vdd  sg13_lv_pmos w=1.8u   l=0.13u
XMdc1  gdr1   s1     xda1  vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMdd1  gdr1   dn     xdb1  vss  sg13_lv_nmos w=1.2u  l=0.13u
XMde1  xdb1   s1     vss   vss  sg13_lv_nmos w=1.2u  l=0.13u
XMdf1  gdr1   h1     vss   vss  sg13_lv_nmos w=0.2u  l=0.13u
XMdg1  xdc1   s1b    vdd   vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMdh1  gdo1   gdr1   xdc1  vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMdi1  gdo1   gdr1   vss   vss  sg13_lv_nmos w=0.4u  l=0.13u
XMdj1  gdo1   s1b    vss   vss  sg13_lv_nmos w=0.2u  l=0.13u

* t2 group, 4 units
XMua2  upn2   up     vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMub2  upn2   s2     vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMuc2  upn2   up     xua2  vss  sg13_lv_nmos w=2.4u  l=0.13u
XMud2  xua2   s2     vss   vss  sg13_lv_nmos w=2.4u  l=0.13u
XMue2  gur2   upn2   vdd   vdd  sg13_lv_pmos w=3.2u  l=0.13u
XMuf2  gur2   hb2    vdd   vdd  sg13_lv_pmos w=0.4u  l=0.13u
XMug2  gur2   upn2   xub2  vss  sg13_lv_nmos w=3.2u  l=0.13u
XMuh2  xub2   hb2    vss   vss  sg13_lv_nmos w=3.2u  l=0.13u
XMui2  guo2   gur2   vdd   vdd  sg13_lv_pmos w=5.6u  l=0.13u
XMuj2  guo2   hb2    vdd   vdd  sg13_lv_pmos w=0.4u  l=0.13u
XMuk2  guo2   gur2   xuc2  vss  sg13_lv_nmos w=3.2u  l=0.13u
XMul2  xuc2   hb2    vss   vss  sg13_lv_nmos w=3.2u  l=0.13u
XMda2  xda2   h2     vdd   vdd  sg13_lv_pmos w=7.2u   l=0.13u
XMdb2  gdr2   dn     xda2  vdd  sg13_lv_pmos w=3.6u   l=0.13u
XMdc2  gdr2   s2     xda2  vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMdd2  gdr2   dn     xdb2  vss  sg13_lv_nmos w=2.4u  l=0.13u
XMde2  xdb2   s2     vss   vss  sg13_lv_nmos w=2.4u  l=0.13u
XMdf2  gdr2   h2     vss   vss  sg13_lv_nmos w=0.4u  l=0.13u
XMdg2  xdc2   s2b    vdd   vdd  sg13_lv_pmos w=4.8u  l=0.13u
XMdh2  gdo2   gdr2   xdc2  vdd  sg13_lv_pmos w=4.8u  l=0.13u
XMdi2  gdo2   gdr2   vss   vss  sg13_lv_nmos w=0.8u  l=0.13u
XMdj2  gdo2   s2b    vss   vss  sg13_lv_nmos w=0.4u  l=0.13u
* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Every source group has its own switches, sized in proportion to its units,
* so every unit and the replica see the same switch drop at any trim.
XMsuob out  guob pub vdd     sg13_lv_pmos w=4.8u l=0.15u ng=3  ; 1.6 um a unit, gate-drain leakage in standby sets the total
XMsurb vrep gurb pub vdd     sg13_lv_pmos w=4.8u l=0.15u ng=3
XMsuo0 out  guo0 pu0 vdd     sg13_lv_pmos w=1.6u l=0.15u ng=1
XMsur0 vrep gur0 pu0 vdd     sg13_lv_pmos w=1.6u l=0.15u ng=1
XMsuo1 out  guo1 pu1 vdd     sg13_lv_pmos w=3.2u l=0.15u ng=2
XMsur1 vrep gur1 pu1 vdd     sg13_lv_pmos w=3.2u l=0.15u ng=2
XMsuo2 out  guo2 pu2 vdd     sg13_lv_pmos w=6.4u l=0.15u ng=4
XMsur2 vrep gur2 pu2 vdd     sg13_lv_pmos w=6.4u l=0.15u ng=4
XMsdob out  gdob ndb vss     sg13_lv_nmos w=2.4u l=0.15u ng=3  ; 0.8 um a unit
XMsdrb vrep gdrb ndb vss     sg13_lv_nmos w=2.4u l=0.15u ng=3
XMsdo0 out  gdo0 nd0 vss     sg13_lv_nmos w=0.8u l=0.15u ng=1
XMsdr0 vrep gdr0 nd0 vss     sg13_lv_nmos w=0.8u l=0.15u ng=1
XMsdo1 out  gdo1 nd1 vss     sg13_lv_nmos w=1.6u l=0.15u ng=2
XMsdr1 vrep gdr1 nd1 vss     sg13_lv_nmos w=1.6u l=0.15u ng=2
XMsdo2 out  gdo2 nd2 vss     sg13_lv_nmos w=3.2u l=0.15u ng=4
XMsdr2 vrep gdr2 nd2 vss     sg13_lv_nmos w=3.2u l=0.15u ng=4

* ----------------------------------------------------------------------------
* Matching replica, one unit
* ----------------------------------------------------------------------------
XMqr   qr  vss vdd vdd      sg13_lv_pmos w=64u l=0.13u ng=16 ; one unit of series switch
XMrp   rpu vgp qr  vdd      sg13_lv_pmos w=40u l=1u ng=4     ; one source unit
XMrps  vx  vss rpu vdd      sg13_lv_pmos w=1.6u l=0.15u ng=1  ; one unit of switch
XMrns  vx  vdd rnd vss      sg13_lv_nmos w=0.8u l=0.15u ng=1
XMrn   rnd ibias vss vss    sg13_lv_nmos w=20u l=1u ng=2     ; one sink unit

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
XCgp1  vgp vdd              cap_cmim w=73u l=73u            ; 16 pF in two, 55 deg or more of margin over the crossings
XCgp2  vgp vdd              cap_cmim w=73u l=73u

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
Cw_upnb upnb vss 1f   ; wire estimate
Cw_upn0 upn0 vss 1f   ; wire estimate
Cw_upn1 upn1 vss 1f   ; wire estimate
Cw_upn2 upn2 vss 1f   ; wire estimate
Cw_guob guob vss 2f   ; wire estimate
Cw_gurb gurb vss 2f   ; wire estimate
Cw_gdob gdob vss 2f   ; wire estimate
Cw_gdrb gdrb vss 2f   ; wire estimate
Cw_guo0 guo0 vss 2f   ; wire estimate
Cw_gur0 gur0 vss 2f   ; wire estimate
Cw_gdo0 gdo0 vss 2f   ; wire estimate
Cw_gdr0 gdr0 vss 2f   ; wire estimate
Cw_guo1 guo1 vss 2f   ; wire estimate
Cw_gur1 gur1 vss 2f   ; wire estimate
Cw_gdo1 gdo1 vss 2f   ; wire estimate
Cw_gdr1 gdr1 vss 2f   ; wire estimate
Cw_guo2 guo2 vss 2f   ; wire estimate
Cw_gur2 gur2 vss 2f   ; wire estimate
Cw_gdo2 gdo2 vss 2f   ; wire estimate
Cw_gdr2 gdr2 vss 2f   ; wire estimate

.ends cp
