* ============================================================================
* transformer.sp   coupled primary and secondary coils, pi model
* ============================================================================
* Each coil is its coupled inductance in series with a resistance and a
* skin-effect branch (inductance shunted by a resistance). The branch makes
* the loss rise with frequency, so the coil Q is 11 at both 3.2 and 6.4 GHz.
* The skin-effect inductance is not coupled, and the coupling factors below
* are set so that the whole coils see k = 0.35.

.subckt transformer p1 p2 s1 s2 sct sub

* primary, 2.54 nH differential
Lp      p1   pm1   2.0596n
Rps     pm1  pm2   2.985
Lpskin  pm2  p2    508p
Rpskin  pm2  p2    60.27

* secondary halves, 0.80 nH differential, centre tap on sct
Lsa     s1   sa1   216.2p
Rsas    sa1  sa2   0.470
Lsaskin sa2  sct   80p
Rsaskin sa2  sct   9.49
Lsb     sct  sb1   216.2p
Rsbs    sb1  sb2   0.470
Lsbskin sb2  s2    80p
Rsbskin sb2  s2    9.49

* coupling
Kps_a   Lp   Lsa   0.3738
Kps_b   Lp   Lsb   0.3738
Ks_ab   Lsa  Lsb   0.5

* oxide and substrate capacitance (estimates)
Cp1     p1   sub   25f
Cp2     p2   sub   25f
Cs1     s1   sub   15f
Cs2     s2   sub   15f
Csct    sct  sub   5f

* inter-winding capacitance (estimates)
Cw1     p1   s1    8f
Cw2     p2   s2    8f

.ends transformer
