regainclock divider bench: ratio, delay and supply current in both modes
* ============================================================================
* divider.sp   divider level in high and low mode
* ============================================================================
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/cml_div2.sp
.include ../circuits/cml_to_cmos.sp
.include ../circuits/tspc_div2.sp
.include ../circuits/div_mux.sp
.include ../circuits/levels/divider.sp

.param vdd        = 1.2
.param f_high     = 6.56g
.param f_low      = 3.28g
.param f_slow     = 3.0g
.param f_fast     = 7.0g
.param swing      = 0.4
.param common     = {vdd - 0.2}
.param release    = 5n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vhigh    vdd_high 0 {vdd}
Vlow     vdd_low  0 {vdd}
Vedge    vdd_edge 0 {vdd}
Vbias    vdd_bias 0 {vdd}
Ihigh    vdd_bias ib_high 50u
Ilow     vdd_bias ib_low  50u
Islow    vdd_bias ib_slow 50u
Ifast    vdd_bias ib_fast 50u
Von      en       0 {vdd}
Vsel1    hi_on    0 {vdd}
Vsel0    hi_off   0 0
Vrst     rst      0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
Vrun     run      0 0

* ----------------------------------------------------------------------------
* Tank-buffer stand-ins, 100 ohm and 10 fF a side
* ----------------------------------------------------------------------------
Vhp      shp 0 sin({common} {swing/2} {f_high} 0 0 0)
Vhn      shn 0 sin({common} {swing/2} {f_high} 0 0 180)
Vlp      slp 0 sin({common} {swing/2} {f_low}  0 0 0)
Vln      sln 0 sin({common} {swing/2} {f_low}  0 0 180)
Vsp      ssp 0 sin({common} {swing/2} {f_slow} 0 0 0)
Vsn      ssn 0 sin({common} {swing/2} {f_slow} 0 0 180)
Vfp      sfp 0 sin({common} {swing/2} {f_fast} 0 0 0)
Vfn      sfn 0 sin({common} {swing/2} {f_fast} 0 0 180)
Rhp      shp hp 100
Rhn      shn hn 100
Rlp      slp lp 100
Rln      sln ln 100
Rsp      ssp sp 100
Rsn      ssn sn 100
Rfp      sfp fp 100
Rfn      sfn fn 100
Chp      hp 0 10f
Chn      hn 0 10f
Clp      lp 0 10f
Cln      ln 0 10f
Csp      sp 0 10f
Csn      sn 0 10f
Cfp      fp 0 10f
Cfn      fn 0 10f

* ----------------------------------------------------------------------------
* Divider in each mode, fb into the detector's input
* ----------------------------------------------------------------------------
Xhigh    hp hn fb_high rst hi_on  en ib_high vdd_high 0 divider
Xlow     lp ln fb_low  rst hi_off en ib_low  vdd_low  0 divider
Cfb_high fb_high 0 10f
Cfb_low  fb_low  0 10f

* ----------------------------------------------------------------------------
* Prescaler alone at the band ends, loaded by its converter and first stage
* ----------------------------------------------------------------------------
* 3.0 GHz is below the high band, so that case runs at the low-mode current.
Xslow    sp sn sqp sqn en hi_off ib_slow vdd_edge 0 cml_div2
Xslowc   sqp sqn sy en vdd_edge 0 cml_to_cmos
Xslowt   sy run sq vdd_edge 0 tspc_div2
Xfast    fp fn fqp fqn en hi_on  ib_fast vdd_edge 0 cml_div2
Xfastc   fqp fqn fy en vdd_edge 0 cml_to_cmos
Xfastt   fy run fq vdd_edge 0 tspc_div2

* A noiseless start leaves the master-slave loop balanced, so each prescaler
* is given one unequal latch state.
.ic v(xhigh.xprescale.mp)=1.2 v(xhigh.xprescale.mn)=0.8
.ic v(xlow.xprescale.mp)=1.2  v(xlow.xprescale.mn)=0.8
.ic v(xslow.mp)=1.2 v(xslow.mn)=0.8
.ic v(xfast.mp)=1.2 v(xfast.mn)=0.8

* A 4 ps largest step (15 steps a period at 7 GHz) gave the ratios of a 2 ps
* step and a delay 0.3 ps apart; KLU solves the four dividers' matrix faster.
.option klu
.tran 2p 26n 0 4p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* A ratio is the input periods in one fb period, and the worse of two
* successive periods is printed. For the delay, each stage switches well within
* one period of its own clock, so the edge that caused a stage's output edge is
* the last edge of its input before it. The prescaler's slave takes over while
* in is above ip, so its input edge is a falling crossing of v(ip,in).
.control
run
let half = v(vdd_high)[1]/2

* high mode
meas tran high_in0 when v(hp)=v(hn) rise=100
meas tran high_in1 when v(hp)=v(hn) rise=132
meas tran high_fb0 when v(fb_high)=$&half rise=2
meas tran high_fb1 when v(fb_high)=$&half rise=3
meas tran high_fb2 when v(fb_high)=$&half rise=4
let high_r1 = 32*(high_fb1 - high_fb0)/(high_in1 - high_in0)
let high_r2 = 32*(high_fb2 - high_fb1)/(high_in1 - high_in0)
let high_ratio = abs(high_r1 - 32) gt abs(high_r2 - 32) ? high_r1 : high_r2
let t_from = high_fb1 - 2n
meas tran high_q4 when v(xhigh.q4)=$&half rise=last from=$&t_from to=$&high_fb1
let t_from = high_q4 - 3n
meas tran high_ck4 when v(xhigh.ck4)=$&half rise=last from=$&t_from to=$&high_q4
let t_from = high_ck4 - 1n
meas tran high_q3 when v(xhigh.q3)=$&half rise=last from=$&t_from to=$&high_ck4
let t_from = high_q3 - 2n
meas tran high_q2 when v(xhigh.q2)=$&half rise=last from=$&t_from to=$&high_q3
let t_from = high_q2 - 1n
meas tran high_q1 when v(xhigh.q1)=$&half rise=last from=$&t_from to=$&high_q2
let t_from = high_q1 - 0.6n
meas tran high_ck1 when v(xhigh.ck1)=$&half rise=last from=$&t_from to=$&high_q1
let t_from = high_ck1 - 0.6n
meas tran high_cq when v(xhigh.cqp)=v(xhigh.cqn) rise=last from=$&t_from to=$&high_ck1
let t_from = high_cq - 0.3n
meas tran high_in when v(hp)=v(hn) fall=last from=$&t_from to=$&high_cq
let high_delay_ps = 1e12*(high_fb1 - high_in)

* fb edge, 10 to 90 %
let low_mark = v(vdd_high)[1]/10
let high_mark = 9*v(vdd_high)[1]/10
meas tran high_fb_rise trig v(fb_high) val=$&low_mark rise=3 targ v(fb_high) val=$&high_mark rise=3
meas tran high_fb_fall trig v(fb_high) val=$&high_mark fall=3 targ v(fb_high) val=$&low_mark fall=3
let high_rise_ps = 1e12*high_fb_rise
let high_fall_ps = 1e12*high_fb_fall
meas tran high_amps avg i(vhigh) from=$&high_fb0 to=$&high_fb2
let high_ma = -1000*high_amps

* low mode
meas tran low_in0 when v(lp)=v(ln) rise=50
meas tran low_in1 when v(lp)=v(ln) rise=66
meas tran low_fb0 when v(fb_low)=$&half rise=2
meas tran low_fb1 when v(fb_low)=$&half rise=3
meas tran low_fb2 when v(fb_low)=$&half rise=4
let low_r1 = 16*(low_fb1 - low_fb0)/(low_in1 - low_in0)
let low_r2 = 16*(low_fb2 - low_fb1)/(low_in1 - low_in0)
let low_ratio = abs(low_r1 - 16) gt abs(low_r2 - 16) ? low_r1 : low_r2
let t_from = low_fb1 - 2n
meas tran low_q3 when v(xlow.q3)=$&half rise=last from=$&t_from to=$&low_fb1
let t_from = low_q3 - 2n
meas tran low_q2 when v(xlow.q2)=$&half rise=last from=$&t_from to=$&low_q3
let t_from = low_q2 - 1n
meas tran low_q1 when v(xlow.q1)=$&half rise=last from=$&t_from to=$&low_q2
let t_from = low_q1 - 0.6n
meas tran low_ck1 when v(xlow.ck1)=$&half rise=last from=$&t_from to=$&low_q1
let t_from = low_ck1 - 0.6n
meas tran low_cq when v(xlow.cqp)=v(xlow.cqn) rise=last from=$&t_from to=$&low_ck1
let t_from = low_cq - 0.6n
meas tran low_in when v(lp)=v(ln) fall=last from=$&t_from to=$&low_cq
let low_delay_ps = 1e12*(low_fb1 - low_in)
meas tran low_fb_rise trig v(fb_low) val=$&low_mark rise=3 targ v(fb_low) val=$&high_mark rise=3
meas tran low_fb_fall trig v(fb_low) val=$&high_mark fall=3 targ v(fb_low) val=$&low_mark fall=3
let low_rise_ps = 1e12*low_fb_rise
let low_fall_ps = 1e12*low_fb_fall
meas tran low_amps avg i(vlow) from=$&low_fb0 to=$&low_fb2
let low_ma = -1000*low_amps

* prescaler at the band ends
meas tran slow_in0 when v(sp)=v(sn) rise=40
meas tran slow_in1 when v(sp)=v(sn) rise=60
meas tran slow_y0 when v(sy)=$&half rise=20
meas tran slow_y1 when v(sy)=$&half rise=25
meas tran slow_y2 when v(sy)=$&half rise=30
let slow_r1 = 4*(slow_y1 - slow_y0)/(slow_in1 - slow_in0)
let slow_r2 = 4*(slow_y2 - slow_y1)/(slow_in1 - slow_in0)
let slow_ratio = abs(slow_r1 - 2) gt abs(slow_r2 - 2) ? slow_r1 : slow_r2

meas tran fast_in0 when v(fp)=v(fn) rise=60
meas tran fast_in1 when v(fp)=v(fn) rise=100
meas tran fast_y0 when v(fy)=$&half rise=40
meas tran fast_y1 when v(fy)=$&half rise=50
meas tran fast_y2 when v(fy)=$&half rise=60
let fast_r1 = 4*(fast_y1 - fast_y0)/(fast_in1 - fast_in0)
let fast_r2 = 4*(fast_y2 - fast_y1)/(fast_in1 - fast_in0)
let fast_ratio = abs(fast_r1 - 2) gt abs(fast_r2 - 2) ? fast_r1 : fast_r2
meas tran fast_q0 when v(fq)=$&half rise=20
meas tran fast_q1 when v(fq)=$&half rise=25
meas tran fast_q2 when v(fq)=$&half rise=30
let fast_t1 = 8*(fast_q1 - fast_q0)/(fast_in1 - fast_in0)
let fast_t2 = 8*(fast_q2 - fast_q1)/(fast_in1 - fast_in0)
let fast_tspc_ratio = abs(fast_t1 - 4) gt abs(fast_t2 - 4) ? fast_t1 : fast_t2

print high_ratio low_ratio slow_ratio fast_ratio fast_tspc_ratio
print high_delay_ps low_delay_ps high_ma low_ma
print high_rise_ps high_fall_ps low_rise_ps low_fall_ps
.endc

.end
