regainclock pump testbench: static up and down currents at every trim
* ============================================================================
* pump.sp   pump mismatch over the tuning window
* ============================================================================
.include ../circuits/cp.sp

.param window_low  = 0.35
.param window_high = 0.85

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Ven      en       0  {vdd}
Ib_both  vdd      ib_both  50u
Ib_down  vdd      ib_down  50u
Vt0      t0       0  0
Vt1      t1       0  0
Vt2      t2       0  0
Vup      up       0  {vdd}
Vupb     upb      0  0
Vdown    down     0  0
Vdownb   downb    0  {vdd}
Vdn      dn       0  {vdd}
Vdnb     dnb      0  0

* ----------------------------------------------------------------------------
* Two pumps on one swept output voltage
* ----------------------------------------------------------------------------
* The up current is taken as both branches on less the down branch alone.
* With the up branch alone the down current would be steered into vrep,
* which the replica buffer can't hold.
Vwin     win      0  0.6
Vo_both  out_both win 0
Vo_down  out_down win 0
Xboth    up   upb   dn dnb t0 t1 t2 en out_both ib_both vdd 0 cp
Xdown    down downb dn dnb t0 t1 t2 en out_down ib_down vdd 0 cp

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every trim is swept, and the worst mismatch in % of the mean of the two
* currents is printed for each trim and over all of them.
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set worst = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level = $b0*$supply
      alter vt0 dc = $&level
      let level = $b1*$supply
      alter vt1 dc = $&level
      let level = $b2*$supply
      alter vt2 dc = $&level
      dc vwin 0.35 0.85 0.05
      let sink = -i(vo_down)
      let source = i(vo_both) - i(vo_down)
      let mismatch = vecmax(abs(source - sink)/(abs(source + sink)/2))*100
      let trim = 4*$b2 + 2*$b1 + $b0
      echo "mismatch_t$&trim = $&mismatch"
      if mismatch > $worst
        set worst = "$&mismatch"
      end
    end
  end
end
echo "mismatch_pct = $worst"
.endc

.end
