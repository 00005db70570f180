* ============================================================================
* osc_divider_model.sp   behavioural oscillator and divider for settling
* ============================================================================
* Frequency f(vtune) = c0 + c1 u + c2 u^2 + c3 u^3 with u = vtune - vc, fitted
* between vlo and vhi and continued outside with the slope at either end.
.subckt osc_divider_model vtune fb vdd vss
+ c0=6.4e9 c1=0.384e9 c2=0 c3=0 vc=0.6 vlo=0.35 vhi=0.85 slo=0.384e9 shi=0.384e9
+ ratio=32 fref=200e6 phase=0 cload=0.6p

* ----------------------------------------------------------------------------
* Varactor load on vtune, both windings
* ----------------------------------------------------------------------------
Cvar   vtune  vss  {cload}

* ----------------------------------------------------------------------------
* Oscillator frequency
* ----------------------------------------------------------------------------
Bclip  vclip  vss  V = min(max(v(vtune), vlo), vhi)
Bfreq  fosc   vss  V = 1e-9*(c0 + c1*(v(vclip)-vc) + c2*(v(vclip)-vc)^2 + c3*(v(vclip)-vc)^3
+                      + slo*min(v(vtune)-vlo, 0) + shi*max(v(vtune)-vhi, 0))

* ----------------------------------------------------------------------------
* Phase integrator
* ----------------------------------------------------------------------------
* Node excess holds the feedback phase ahead of the reference, in cycles. Only
* the difference from fref is integrated, so the node stays small and the
* solver's relative tolerance does not blur the edge times over a long run.
Bint   vss    excess  I = 1e-9*(v(fosc)*1e9/ratio - fref)
Cint   excess vss     1n

* ----------------------------------------------------------------------------
* Feedback clock
* ----------------------------------------------------------------------------
* Rising edges fall where fref*time + excess - phase is an integer.
Bfb    fbsrc  vss  V = v(vdd)*(0.5 + 0.5*tanh(40*sin(2*pi*(fref*time + v(excess) - phase))))
Rfb    fbsrc  fb   1k
.ends osc_divider_model
