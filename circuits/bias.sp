* ============================================================================
* bias.sp   bias currents and voltages of the PLL
* ============================================================================
.subckt bias en ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMe1  enb  en   vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XMe2  enb  en   vss vss  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Voltage ladder, 100 uA
* ----------------------------------------------------------------------------
* The ladder sets the filter preset and the secondary bias as shares of vdd.
* Its 3 kohm source impedance at vmid charges the filter's 84 pF in about
* 1 us through the preset switches.
XRl1  vdd   vmid  vss rppd w=1u l=22.5u      ; 6 kohm, 0.60 V
XRl5  vmid  ltap  vss rppd w=1u l=11.4u      ; 3 kohm
XRl6  ltap  vsec  vss rppd w=1u l=5.57u      ; 1.5 kohm, 0.15 V
XRl7  vsec  lbot  vss rppd w=1u l=5.41u      ; 1.5 kohm less the switch
XMl   lbot  en    vss vss sg13_lv_nmos w=20u l=0.13u ng=4   ; about 40 ohm on

* ----------------------------------------------------------------------------
* Supply-independent reference and varactor gate biases
* ----------------------------------------------------------------------------
* The gate biases and the current reference must not follow vdd, because a
* held bank code has to keep its reach from 1.14 to 1.26 V.
Xref  en    vvar0 vvar1 vvar2 vref fast hold vdd vss  reference

* ----------------------------------------------------------------------------
* Current reference, 0.25 V over an rppd resistor
* ----------------------------------------------------------------------------
* The reference resistor is rppd like R1 of the filter, so the pump current
* times R1 holds over the resistor corners.
XMref pb    og   src  vss sg13_lv_nmos w=20u l=0.5u ng=2   ; low gate voltage leaves the amplifier pair in saturation
XRref src   vss  vss  rppd w=1u l=19.17u     ; 5 kohm, 50 uA from 0.25 V
XMd   pb    pb   vdd  vdd sg13_lv_pmos w=20u l=1u ng=2    ; unit PMOS, 50 uA

XMa1  oa    vref tail vdd sg13_lv_pmos w=32u l=2u         ; PMOS pair, input at 0.25 V, long for gain
XMa2  og    src  tail vdd sg13_lv_pmos w=32u l=2u
XMa3  oa    oa   vss  vss sg13_lv_nmos w=4u  l=4u
XMa4  og    oa   vss  vss sg13_lv_nmos w=4u  l=4u
XMat  tail  pb   vdd  vdd sg13_lv_pmos w=8u l=1u          ; 20 uA tail from the loop's own current
XCc   og    vss  cap_cmim w=26u l=26u                     ; 1 pF, dominant pole

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* With no current the amplifier output sits low, st rises through the long
* PMOS and XMs3 pulls pb down until the loop takes over.
XMs1  st    vss  vdd  vdd sg13_lv_pmos w=0.5u l=8u        ; weak pull-up, about 1 uA
XMs2  st    og   vss  vss sg13_lv_nmos w=2u   l=0.5u
XMs3  pb    st   vss  vss sg13_lv_nmos w=1u   l=1u
XMs4  st    enb  vss  vss sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
XMx1  pb    en   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
XMx2  og    enb  vss  vss sg13_lv_nmos w=2u   l=0.13u
XMx3  ns    enb  vss  vss sg13_lv_nmos w=2u   l=0.13u

* ----------------------------------------------------------------------------
* Sourced outputs, 50 uA a unit
* ----------------------------------------------------------------------------
XMo1  ib_cml pb vdd vdd sg13_lv_pmos w=40u l=1u ng=4      ; 2 units for two CML diodes
XMo2  ib_cp  pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMo3  ib_drv pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMo4  ns     pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2      ; feeds the sink mirror

* ----------------------------------------------------------------------------
* Sunk outputs
* ----------------------------------------------------------------------------
* The mirror's gate line is filtered at 10 kHz, because the noise of every
* device of the current reference and of the bandgap reaches ns, and the
* secondary driver turns its tail gate into frequency at about 1.2 GHz/V.
* The reference's start timer shorts the filter resistor while the bias
* settles, as it does for the varactor taps.
XMn0  ns      ns vss vss sg13_lv_nmos w=40u l=4u ng=8      ; long, its flicker reaches both tails
XRn   ns      nf   vss  rhigh w=0.5u l=270u                 ; 0.8 Mohm with 20 pF, 10 kHz
XCn   nf      vss  cap_cmim w=115.5u l=115.5u
XPn   ns      fast nf   vss sg13_lv_nmos w=1u l=0.13u
XPp   ns      hold nf   vdd sg13_lv_pmos w=1u l=0.13u
XMn1  ib_core nf vss vss sg13_lv_nmos w=40u l=4u ng=8
XMn2  ib_sec  nf vss vss sg13_lv_nmos w=211.2u l=4u ng=32  ; 5.28 units, 264 uA: the driver's tails at the 1.32 units of before, its filtered line recharged in the run-up

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_pb   pb   vss 20f  ; wire estimate
Cw_ns   ns   vss 10f  ; wire estimate
Cw_og   og   vss 5f   ; wire estimate
Cw_vmid vmid vss 20f  ; wire estimate
Cw_cml  ib_cml  vss 30f  ; wire estimate
Cw_cp   ib_cp   vss 30f  ; wire estimate
Cw_drv  ib_drv  vss 50f  ; wire estimate
Cw_core ib_core vss 30f  ; wire estimate
Cw_sec  ib_sec  vss 30f  ; wire estimate

.ends bias
