* ============================================================================
* pfd.sp   TSPC phase-frequency detector
* ============================================================================
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Reference flip-flop, data tied high
* ----------------------------------------------------------------------------
XMa1  axa  res  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; precharge stage, minimum
XMa2  ax   ref  axa  vdd  sg13_lv_pmos w=1u   l=0.2u     ; long, holds ax low through a 2.5 ns high phase at 125 C
XMa3  ax   res  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMa4  ay   ref  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; evaluate stage, minimum
XMa5  ay   ax   aya  vss  sg13_lv_nmos w=1u   l=0.13u
XMa6  aya  ref  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMa7  ay   resb vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; lifts ay on reset so aq is pulled low
XMa8  aq   ay   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u    ; output stage drives the buffer and the reset NAND
XMa9  aq   ref  aqa  vss  sg13_lv_nmos w=3u   l=0.13u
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
XMb2  bx   fb   bxa  vdd  sg13_lv_pmos w=1u   l=0.2u
XMb3  bx   res  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMb4  by   fb   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XMb5  by   bx   bya  vss  sg13_lv_nmos w=1u   l=0.13u
XMb6  bya  fb   vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMb7  by   resb vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XMb8  bq   by   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u
XMb9  bq   fb   bqa  vss  sg13_lv_nmos w=3u   l=0.13u
XMb10 bqa  by   vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMb11 bq   res  vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMb12 dnb  bq   vdd  vdd  sg13_lv_pmos w=6u   l=0.13u
XMb13 dnb  bq   vss  vss  sg13_lv_nmos w=3u   l=0.13u
XMb14 dn   dnb  vdd  vdd  sg13_lv_pmos w=6u   l=0.13u
XMb15 dn   dnb  vss  vss  sg13_lv_nmos w=3u   l=0.13u

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* No delay cells: the NAND, the reset gate and the flop output stage already
* keep up and dn both high for 120 to 230 ps at zero phase error, enough for
* both pump branches to switch fully, so there is no dead zone.
XMr1  both aq   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u    ; NAND of the flop outputs, ahead of the output buffers
XMr2  both bq   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
XMr3  both aq   ra   vss  sg13_lv_nmos w=2u   l=0.13u
XMr4  ra   bq   vss  vss  sg13_lv_nmos w=2u   l=0.13u

XMr5  rstb rst  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u    ; static input, minimum
XMr6  rstb rst  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMr7  res  both vdd  vdd  sg13_lv_pmos w=4u   l=0.13u    ; NAND(both, rstb), drives four gates a side
XMr8  res  rstb vdd  vdd  sg13_lv_pmos w=4u   l=0.13u
XMr9  res  both rb   vss  sg13_lv_nmos w=3u   l=0.13u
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

.ends pfd
