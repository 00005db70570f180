* ============================================================================
* pfd.sp   TSPC phase-frequency detector
* ============================================================================
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Input buffers, the same on both inputs
* ----------------------------------------------------------------------------
* The flops time an edge later the slower it is, so each input passes two
* inverters and both flops see edges of one shape. The first inverter switches
* at vdd/2 (Wp/Wn 1.5 at tt, ss, ff and slow-cold), where the pins are timed.
XMia1 refn ref  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u    ; threshold at vdd/2, light load on the pin
XMia2 refn ref  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMia3 refc refn vdd  vdd  sg13_lv_pmos w=3u   l=0.13u    ; sharp edge into the flop's four input gates
XMia4 refc refn vss  vss  sg13_lv_nmos w=2u   l=0.13u
XMib1 fbn  fb   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u
XMib2 fbn  fb   vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMib3 fbc  fbn  vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
XMib4 fbc  fbn  vss  vss  sg13_lv_nmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* Reference flip-flop, data tied high
* ----------------------------------------------------------------------------
XMa1  axa  res  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; precharge stage, minimum
XMa2  ax   refc axa  vdd  sg13_lv_pmos w=1u   l=0.2u     ; long, holds ax low through a 2.5 ns high phase at 125 C
XMa3  ax   res  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMa4  ay   refc vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; evaluate stage, minimum
XMa5  ay   ax   aya  vss  sg13_lv_nmos w=1u   l=0.13u
XMa6  aya  refc vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMa7  ay   resb vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; lifts ay while rst is asserted
XMa7b ay   bothd vdd vdd  sg13_lv_pmos w=2u   l=0.13u    ; lifts ay as the reset pulse starts, so aq falls without a fight
XMa8  aq   ay   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u    ; output stage drives the buffer and the reset NAND
XMa9  aq   refc aqa  vss  sg13_lv_nmos w=3u   l=0.13u
XMa10 aqa  ay   vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMa11 aq   res  vss  vss  sg13_lv_nmos w=3u   l=0.13u    ; reset pull-down, as strong as the stack
XMa12 upb  aq   vdd  vdd  sg13_lv_pmos w=6u   l=0.13u    ; drives 10 um of pump gates
XMa13 upb  aq   vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMa14 up   upb  vdd  vdd  sg13_lv_pmos w=6u   l=0.13u    ; drives 10 um of pump gates
XMa15 up   upb  vss  vss  sg13_lv_nmos w=3u   l=0.13u

* ----------------------------------------------------------------------------
* Feedback flip-flop, same as the reference one
* ----------------------------------------------------------------------------
XMb1  bxa  res  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XMb2  bx   fbc  bxa  vdd  sg13_lv_pmos w=1u   l=0.2u
XMb3  bx   res  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMb4  by   fbc  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XMb5  by   bx   bya  vss  sg13_lv_nmos w=1u   l=0.13u
XMb6  bya  fbc  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMb7  by   resb vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XMb7b by   bothd vdd vdd  sg13_lv_pmos w=2u   l=0.13u
XMb8  bq   by   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u
XMb9  bq   fbc  bqa  vss  sg13_lv_nmos w=3u   l=0.13u
XMb10 bqa  by   vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMb11 bq   res  vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMb12 dnb  bq   vdd  vdd  sg13_lv_pmos w=6u   l=0.13u
XMb13 dnb  bq   vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMb14 dn   dnb  vdd  vdd  sg13_lv_pmos w=6u   l=0.13u
XMb15 dn   dnb  vss  vss  sg13_lv_nmos w=3u   l=0.13u

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* The up and down overlap must stay within 100 to 200 ps at every corner and
* at slow-cold, a spread the gates alone (1.9 from ff to ss) can't hold. So the
* gates are made fast (110 ps of the pulse at tt) and an rppd resistor into
* the reset gates' own capacitance adds a delay that spreads less (1.5).
XMr1  both aq   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u    ; NAND of the flop outputs, ahead of the output buffers
XMr2  both bq   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
XMr3  both aq   ra   vss  sg13_lv_nmos w=4u   l=0.13u    ; fast fall into the delay resistor
XMr4  ra   bq   vss  vss  sg13_lv_nmos w=4u   l=0.13u
XRd   both bothd vss     rppd         w=1u   l=4u       ; 1.1 kohm into about 15 fF of gates, 30 ps at tt

XMr5  rstb rst  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; static input, minimum
XMr6  rstb rst  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMr7  res  bothd vdd vdd  sg13_lv_pmos w=6u   l=0.13u    ; NAND(bothd, rstb), drives four gates a side
XMr8  res  rstb vdd  vdd  sg13_lv_pmos w=4u   l=0.13u
XMr9  res  bothd rb  vss  sg13_lv_nmos w=3u   l=0.13u
XMr10 rb   rstb vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMr11 resb res  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u    ; drives the two reset PMOS gates
XMr12 resb res  vss  vss  sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_up   up   vss 5f   ; wire estimate
Cw_upb  upb  vss 5f   ; wire estimate
Cw_dn   dn   vss 5f   ; wire estimate
Cw_dnb  dnb  vss 5f   ; wire estimate
Cw_res  res  vss 3f   ; wire estimate
Cw_resb resb vss 3f   ; wire estimate
Cw_ref  ref  vss 2f   ; wire estimate
Cw_fb   fb   vss 2f   ; wire estimate
Cw_refc refc vss 2f   ; wire estimate
Cw_fbc  fbc  vss 2f   ; wire estimate

.ends pfd
