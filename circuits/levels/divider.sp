* ============================================================================
* divider.sp   feedback divider, divide by 32 or 16
* ============================================================================
.subckt divider ip in fb rst hi en ibias vdd vss

* ----------------------------------------------------------------------------
* CML prescaler and conversion
* ----------------------------------------------------------------------------
Xprescale ip    in    cqp   cqn   en hi ibias vdd vss cml_div2
Xconvert  cqp   cqn   ck1   en    vdd vss          cml_to_cmos

* ----------------------------------------------------------------------------
* TSPC chain and mode select
* ----------------------------------------------------------------------------
* The fourth stage is clocked through a mux that holds its clock low in low
* mode. Left running, its state-dependent load on q3 moved every other fb edge
* by about 4 ps.
Xstage1   ck1   rst   q1    vdd   vss tspc_div2
Xstage2   q1    rst   q2    vdd   vss tspc_div2
Xstage3   q2    rst   q3    vdd   vss tspc_div2
Xgate     vss   q3    hi    ck4   vdd vss        div_mux
Xstage4   ck4   rst   q4    vdd   vss tspc_div2
Xselect   q3    q4    hi    fb    vdd vss        div_mux

.ends divider
