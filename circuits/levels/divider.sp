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
* Low mode stops the fourth stage, with its clock held low and its reset high.
* A running stage's state-dependent load on q3 moved every other fb edge by
* about 4 ps, and a stopped stage out of reset left q4 and its dynamic nodes
* floating.
Xstage1   ck1   rst   q1    vdd   vss tspc_div2
Xstage2   q1    rst   q2    vdd   vss tspc_div2
Xstage3   q2    rst   q3    vdd   vss tspc_div2
Xgate     vss   q3    hi    ck4   vdd vss        div_mux
Xhold     vdd   rst   hi    rst4  vdd vss        div_mux
Xstage4   ck4   rst4  q4    vdd   vss tspc_div2
Xselect   q3    q4    hi    fb    vdd vss        div_mux

.ends divider
