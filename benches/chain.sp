regainclock clock chain bench: oscillator, tank buffer, driver and divider
* ============================================================================
* chain.sp   driver swing and divide ratio fed by the oscillator
* ============================================================================
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/transformer.sp
.include ../circuits/vco_core.sp
.include ../circuits/varactor.sp
.include ../circuits/tune_follower.sp
.include ../circuits/bank.sp
.include ../circuits/sec_driver.sp
.include ../circuits/tank_buffer.sp
.include ../circuits/cml_div2.sp
.include ../circuits/cml_to_cmos.sp
.include ../circuits/tspc_div2.sp
.include ../circuits/div_mux.sp
.include ../circuits/cml_driver.sp
.include ../circuits/reference.sp
.include ../circuits/bias.sp
.include ../circuits/levels/oscillator.sp
.include ../circuits/levels/divider.sp

.param vdd     = 1.2
.param vtune   = 0.6
.param release = 1n

* ----------------------------------------------------------------------------
* Supplies, codes and bias
* ----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vone     one      0  {vdd}
Vzero    zero     0  0
Vtune    vtune    0  {vtune}
Vrst     rst      0  pwl(0 {vdd} {release} {vdd} {release + 20p} 0)

* bias blocks for the core, secondary and varactor gates, as in the IP
Xbias_h  one ib_core_h ib_sec_h ib_cml_h ib_cp_h ib_drv_bh vmid_h vvar0_h vvar1_h vvar2_h vsec_h vdd 0 bias
Xbias_l  one ib_core_l ib_sec_l ib_cml_l ib_cp_l ib_drv_bl vmid_l vvar0_l vvar1_l vvar2_l vsec_l vdd 0 bias

* reference currents
Ibuf_h   vdd       ib_buf_h 50u
Idiv_h   vdd       ib_div_h 50u
Idrv_h   vdd       ib_drv_h 50u
Ibuf_l   vdd       ib_buf_l 50u
Idiv_l   vdd       ib_div_l 50u
Idrv_l   vdd       ib_drv_l 50u

* ----------------------------------------------------------------------------
* High mode
* ----------------------------------------------------------------------------
* Both banks hold code 3 in either mode.
Xosc_h   bp_h bn_h vtune one one zero one one zero one one ib_core_h ib_sec_h ib_buf_h
+        vvar0_h vvar1_h vvar2_h vsec_h vdd 0 oscillator
Xdiv_h   bp_h bn_h fb_h rst one one ib_div_h vdd 0 divider
Xdrv_h   bp_h bn_h op_h on_h one ib_drv_h vdd 0 cml_driver
Rt_h     op_h on_h 100
Cw_bp_h  bp_h 0    12f   ; wire estimate, buffer to divider and driver
Cw_bn_h  bn_h 0    12f   ; wire estimate
Cfb_h    fb_h 0    10f   ; detector input

* ----------------------------------------------------------------------------
* Low mode
* ----------------------------------------------------------------------------
Xosc_l   bp_l bn_l vtune one one zero one one zero one zero ib_core_l ib_sec_l ib_buf_l
+        vvar0_l vvar1_l vvar2_l vsec_l vdd 0 oscillator
Xdiv_l   bp_l bn_l fb_l rst zero one ib_div_l vdd 0 divider
Xdrv_l   bp_l bn_l op_l on_l one ib_drv_l vdd 0 cml_driver
Rt_l     op_l on_l 100
Cw_bp_l  bp_l 0    12f   ; wire estimate
Cw_bn_l  bn_l 0    12f   ; wire estimate
Cfb_l    fb_l 0    10f   ; detector input

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A noiseless run would leave the tanks and the prescalers balanced, so the
* tanks get a short current kick and each prescaler one unequal latch state.
Ikick_h  xosc_h.p2 xosc_h.p1 pwl(0 0 20p 1m 120p 1m 140p 0)
Ikicks_h xosc_h.s2 xosc_h.s1 pwl(0 0 20p 1m 120p 1m 140p 0)
Ikick_l  xosc_l.p2 xosc_l.p1 pwl(0 0 20p 1m 120p 1m 140p 0)
Ikicks_l xosc_l.s2 xosc_l.s1 pwl(0 0 20p 1m 120p 1m 140p 0)
.ic v(xdiv_h.xprescale.mp)=1.2 v(xdiv_h.xprescale.mn)=0.8
.ic v(xdiv_l.xprescale.mp)=1.2 v(xdiv_l.xprescale.mn)=0.8

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each fb period is divided by the span of N oscillator periods that starts
* with it, so the ratio reads 31 or 33 when the divider drops or adds a cycle
* and the oscillator's frequency drift stays out of it. The divider's delay
* still drifts for about 10 ns after the tanks start (a low-mode period from
* 6 ns read 16.010 at tt), so both periods start after 10.5 ns. One starts on
* a rising and one on a falling edge, so they overlap and end by 21 ns
* wherever the edges fall. The swing is taken over the last 4 ns.
.tran 3p 21n 0 3p

.control
run
let half = v(vdd)[1]/2

meas tran high_rise0 when v(fb_h)=$&half rise=1 from=10.5n
meas tran high_rise1 when v(fb_h)=$&half rise=2 from=10.5n
meas tran high_fall0 when v(fb_h)=$&half fall=1 from=10.5n
meas tran high_fall1 when v(fb_h)=$&half fall=2 from=10.5n
meas tran high_in0 when v(bp_h)=v(bn_h) rise=1 from=$&high_rise0
meas tran high_in1 when v(bp_h)=v(bn_h) rise=33 from=$&high_rise0
meas tran high_in2 when v(bp_h)=v(bn_h) rise=1 from=$&high_fall0
meas tran high_in3 when v(bp_h)=v(bn_h) rise=33 from=$&high_fall0
let high_r1 = 32*(high_rise1 - high_rise0)/(high_in1 - high_in0)
let high_r2 = 32*(high_fall1 - high_fall0)/(high_in3 - high_in2)
let chain_high_ratio = abs(high_r1 - 32) gt abs(high_r2 - 32) ? high_r1 : high_r2
let high_out = 1000*(v(op_h) - v(on_h))
meas tran chain_high_mvpp pp high_out from=17n to=21n

meas tran low_rise0 when v(fb_l)=$&half rise=1 from=10.5n
meas tran low_rise1 when v(fb_l)=$&half rise=2 from=10.5n
meas tran low_fall0 when v(fb_l)=$&half fall=1 from=10.5n
meas tran low_fall1 when v(fb_l)=$&half fall=2 from=10.5n
meas tran low_in0 when v(bp_l)=v(bn_l) rise=1 from=$&low_rise0
meas tran low_in1 when v(bp_l)=v(bn_l) rise=17 from=$&low_rise0
meas tran low_in2 when v(bp_l)=v(bn_l) rise=1 from=$&low_fall0
meas tran low_in3 when v(bp_l)=v(bn_l) rise=17 from=$&low_fall0
let low_r1 = 16*(low_rise1 - low_rise0)/(low_in1 - low_in0)
let low_r2 = 16*(low_fall1 - low_fall0)/(low_in3 - low_in2)
let chain_low_ratio = abs(low_r1 - 16) gt abs(low_r2 - 16) ? low_r1 : low_r2
let low_out = 1000*(v(op_l) - v(on_l))
meas tran chain_low_mvpp pp low_out from=17n to=21n

print chain_high_mvpp chain_high_ratio chain_low_mvpp chain_low_ratio
.endc

.end
