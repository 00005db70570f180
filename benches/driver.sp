regainclock forwarded-clock driver testbench
* ============================================================================
* driver.sp   CML driver swing and supply current
* ============================================================================

* supplies and bias
Vdd       vdd      0  {vdd}
Ven       en       0  {vdd}
Vsup_high vdd_high 0  {vdd}
Vsup_low  vdd_low  0  {vdd}
Ib_high   vdd ib_high 50u
Ib_low    vdd ib_low  50u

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
