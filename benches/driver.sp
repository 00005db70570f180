regainclock forwarded-clock driver testbench
* ============================================================================
* driver.sp   CML driver swing and supply current
* ============================================================================

* supplies
Vdd       vdd      0  {vdd}
Ven       en       0  {vdd}
Vsup_high vdd_high 0  {vdd}
Vsup_low  vdd_low  0  {vdd}
Vload     vload    0  {vdd}

* bias blocks, other outputs loaded by their diodes
* Each driver is fed from a bias block as in the IP, because that current is the
* reference's 0.25 V over rppd and runs about 13 % low at ss 125 C (44.7 uA
* against 51.2 uA at tt, model bench fits of 2026-12-23). A fixed 50 uA source
* once hid a swing of 373 mV there.
Xbias_h   vdd ib_core_h ib_sec_h ib_cml_h ib_cp_h ib_high vmid_h vvar0_h vvar1_h vvar2_h vsec_h vdd 0 bias
Xbias_l   vdd ib_core_l ib_sec_l ib_cml_l ib_cp_l ib_low  vmid_l vvar0_l vvar1_l vvar2_l vsec_l vdd 0 bias
XLcore_h  ib_core_h ib_core_h vload vload sg13_lv_pmos w=16u l=0.25u ng=4
XLsec_h   ib_sec_h  ib_sec_h  vload vload sg13_lv_pmos w=64u l=0.25u ng=16
XLcml1_h  ib_cml_h  ib_cml_h  0     0     sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcml2_h  ib_cml_h  ib_cml_h  0     0     sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcp_h    ib_cp_h   ib_cp_h   0     0     sg13_lv_nmos w=20u l=1u    ng=2
XLcore_l  ib_core_l ib_core_l vload vload sg13_lv_pmos w=16u l=0.25u ng=4
XLsec_l   ib_sec_l  ib_sec_l  vload vload sg13_lv_pmos w=64u l=0.25u ng=16
XLcml1_l  ib_cml_l  ib_cml_l  0     0     sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcml2_l  ib_cml_l  ib_cml_l  0     0     sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcp_l    ib_cp_l   ib_cp_l   0     0     sg13_lv_nmos w=20u l=1u    ng=2

* tank buffer stand-in, 0.3 V differential peak around vdd - 0.2 V
Vs_hp  src_hp 0  dc {vdd-0.2} sin({vdd-0.2} 0.15 6.56g 0 0 0)
Vs_hn  src_hn 0  dc {vdd-0.2} sin({vdd-0.2} 0.15 6.56g 0 0 180)
Rs_hp  src_hp high_ip 100
Rs_hn  src_hn high_in 100
Vs_lp  src_lp 0  dc {vdd-0.2} sin({vdd-0.2} 0.15 3.28g 0 0 0)
Vs_ln  src_ln 0  dc {vdd-0.2} sin({vdd-0.2} 0.15 3.28g 0 0 180)
Rs_lp  src_lp low_ip 100
Rs_ln  src_ln low_in 100

* drivers and receiver terminations (pad and ESD loads are in the cell)
Xhigh  high_ip high_in high_op high_on en ib_high vdd_high 0 cml_driver
Xlow   low_ip  low_in  low_op  low_on  en ib_low  vdd_low  0 cml_driver
Rt_high high_op high_on 100
Rt_low  low_op  low_on  100

.tran 1p 4n

* settled swing over the last 1.6 ns
.meas tran high_mvpp PP   par('1000*(v(high_op)-v(high_on))') from=2.4n to=4n
.meas tran low_mvpp  PP   par('1000*(v(low_op)-v(low_on))')   from=2.4n to=4n
.meas tran high_ma   AVG  par('-1000*i(vsup_high)')           from=2.4n to=4n
.meas tran low_ma    AVG  par('-1000*i(vsup_low)')            from=2.4n to=4n

.end
