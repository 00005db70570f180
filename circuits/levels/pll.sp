* ============================================================================
* pll.sp   whole regainclock IP, every block as transistors
* ============================================================================
.subckt pll ref l0 l1 l2 h0 h1 h2 hi t0 t1 t2
+ en_bias en_osc gate_set drv_fast en_div en_cp en_drv preset div_rst pfd_rst clk_p clk_n
+ vdd_osc vdd_ana vdd_div vdd_dig vdd_drv vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias  en_bias ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd_ana vss bias

* ----------------------------------------------------------------------------
* Oscillator and dividers
* ----------------------------------------------------------------------------
* The tank buffer sits inside the oscillator level and so runs from vdd_osc.
Xosc   bp bn vtune l0 l1 l2 h0 h1 h2 en_osc gate_set drv_fast hi ib_core ib_sec ib_cml vvar0 vvar1 vvar2 vsec
+      vdd_osc vss oscillator
Xdiv   bp bn fb div_rst hi en_div ib_cml vdd_div vss divider

* ----------------------------------------------------------------------------
* Detector, pump and filter
* ----------------------------------------------------------------------------
Xpfd   ref fb pfd_rst up upb dn dnb vdd_dig vss pfd
Xcp    up upb dn dnb t0 t1 t2 en_cp cp_out ib_cp vdd_ana vss cp
Xlf    cp_out vtune preset vmid vss loop_filter

* ----------------------------------------------------------------------------
* Forwarded-clock driver
* ----------------------------------------------------------------------------
Xdrv   bp bn clk_p clk_n en_drv ib_drv vdd_drv vss cml_driver

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_bp     bp      vss  12f   ; buffer to divider and driver
Cw_bn     bn      vss  12f   ; buffer to divider and driver
Cw_fb     fb      vss  5f    ; wire estimate
Cw_ref    ref     vss  5f    ; wire estimate
Cw_up     up      vss  3f    ; wire estimate
Cw_upb    upb     vss  3f    ; wire estimate
Cw_dn     dn      vss  3f    ; wire estimate
Cw_dnb    dnb     vss  3f    ; wire estimate
Cw_cp     cp_out  vss  5f    ; wire estimate
Cw_vtune  vtune   vss  10f   ; filter to both windings' varactors
Cw_vmid   vmid    vss  5f    ; wire estimate
.ends pll
