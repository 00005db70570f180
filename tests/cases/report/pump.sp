report cases: pump deck
* ============================================================================
* pump.sp   one pump cell, instantiated by name
* ============================================================================
Vdd    vdd 0 1.2
Xpump  up upb dn dnb t0 t1 t2
+      en out ib vdd 0 cp
.end
