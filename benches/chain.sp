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
.param high    = 1

* ----------------------------------------------------------------------------
* Supplies, codes and bias
* ----------------------------------------------------------------------------
* Each mode is its own run, set by the rows' high parameter, so that the two
* runs go side by side.
Vdd      vdd      0  {vdd}
Vone     one      0  {vdd}
Vzero    zero     0  0
Vmode    hi       0  {high*vdd}
Vratio   ratio    0  {16 + 16*high}
Vtune    vtune    0  {vtune}
Vrst     rst      0  pwl(0 {vdd} {release} {vdd} {release + 20p} 0)

* bias block for the core, secondary and varactor gates, as in the IP
Xbias    one ib_core ib_sec ib_cml ib_cp ib_drv_b vmid vvar0 vvar1 vvar2 vsec vdd 0 bias

* reference currents
Ibuf     vdd      ib_buf   50u
Idiv     vdd      ib_div   50u
Idrv     vdd      ib_drv   50u

* ----------------------------------------------------------------------------
* Oscillator, divider and driver
* ----------------------------------------------------------------------------
* Both banks hold code 3 in either mode. The driver's tail filter stays
* bypassed, as through the product's run-up; it carries no DC.
Xosc     bp bn vtune one one zero one one zero one zero one hi ib_core ib_sec ib_buf
+        vvar0 vvar1 vvar2 vsec vdd 0 oscillator
Xdiv     bp bn fb rst hi one ib_div vdd 0 divider
Xdrv     bp bn op on one ib_drv vdd 0 cml_driver
Rt       op on 100
Cw_bp    bp 0     12f   ; wire estimate, buffer to divider and driver
Cw_bn    bn 0     12f   ; wire estimate
Cfb      fb 0     10f   ; detector input

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A noiseless run would leave the tank and the prescaler balanced, so the
* tank gets a short current kick and the prescaler one unequal latch state.
Ikick    xosc.p2 xosc.p1 pwl(0 0 20p 1m 120p 1m 140p 0)
Ikicks   xosc.s2 xosc.s1 pwl(0 0 20p 1m 120p 1m 140p 0)
.ic v(xdiv.xprescale.mp)=1.2 v(xdiv.xprescale.mn)=0.8

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each fb period is divided by the span of N oscillator periods that starts
* with it, so the ratio reads 31 or 33 when the divider drops or adds a cycle
* and the oscillator's frequency drift stays out of it. The divider's delay
* still drifts for about 10 ns after the tanks start (a low-mode period from
* 6 ns read 16.011 at tt), so both periods start after 10.5 ns. One starts on
* a rising and one on a falling edge, so they overlap and end by 21 ns
* wherever the edges fall. The swing is taken over the last 4 ns.
.tran 3p 21n 0 3p

.control
run
let half = v(vdd)[1]/2
let count = v(ratio)[1]
let last = count + 1

meas tran rise0 when v(fb)=$&half rise=1 from=10.5n
meas tran rise1 when v(fb)=$&half rise=2 from=10.5n
meas tran fall0 when v(fb)=$&half fall=1 from=10.5n
meas tran fall1 when v(fb)=$&half fall=2 from=10.5n
meas tran in0 when v(bp)=v(bn) rise=1 from=$&rise0
meas tran in1 when v(bp)=v(bn) rise=$&last from=$&rise0
meas tran in2 when v(bp)=v(bn) rise=1 from=$&fall0
meas tran in3 when v(bp)=v(bn) rise=$&last from=$&fall0
let ratio1 = count*(rise1 - rise0)/(in1 - in0)
let ratio2 = count*(fall1 - fall0)/(in3 - in2)
let chain_ratio = abs(ratio1 - count) gt abs(ratio2 - count) ? ratio1 : ratio2
let out = 1000*(v(op) - v(on))
meas tran chain_mvpp pp out from=17n to=21n

print chain_mvpp chain_ratio
.endc

.end
