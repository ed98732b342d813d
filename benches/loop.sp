ramp integrator loop gain, ramp and reset configurations
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/slope_idac.spice
.include $ROOT/spice/ramp_ota.spice
.include $ROOT/spice/ramp_int.spice
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice

.param vdd=1.2
.param config=0
.param rst={config==2 ? 1 : 0}
.param shift={config==1 ? 0.45 : 0}
VDD VDD 0 {vdd}

* bias, enabled through the core's EN buffer
Ren VDD EN 1k
Xen_inv ENB EN VDD 0 sg13g2_inv_1
Xen_buf ENI ENB VDD 0 sg13g2_inv_2
XBIAS VDD 0 ENI ENB IB_OTA IB_CMP IB_SLOPE IB_TRIM VSTART cgm_bias
* slope array at the design code 58 (SLOPE = 111010)
XSLOPE VDD 0 IB_SLOPE 0 VDD 0 VDD VDD VDD IB_RAMP slope_idac
VRST RST 0 {rst*vdd}

* The operating point has a second solution with the bias off. These guesses from a typical wake-up
* transient lead it to the running one, and the bench refuses a point where VSTART stayed low.
.nodeset v(XBIAS.gp)=0.62 v(XBIAS.gn)=0.2 v(XBIAS.sense)={vdd} v(XBIAS.kick)=0

* integrator from ramp_int.spice, with the loop opened at the OTA's inverting input
XINT VDD 0 VSTART IB_OTA IB_RAMP RST ENB RAMP SUM INNOTA ramp_int_open

* Tian probe: voltage and current injection at the break
VPROBE SUM INNOTA dc 0 ac 0
IPROBE 0 SUM dc 0 ac 0

* comparator input as load
VVIN VIN 0 0.3
XCMP VDD 0 RAMP VIN OUTP OUTN IB_CMP ENB cmp_preamp
XTRIM VDD 0 IB_TRIM 0 0 0 0 0 0 OUTP OUTN trim_idac
* latch input estimate
COUTP OUTP 0 10f
COUTN OUTN 0 10f

* In the ramp configuration only C_int closes the loop, so the OTA output has no DC level. A 1 MH
* inductor closes the DC path and leaves C_int alone above 1 Hz, and VSHIFT sets the output to the
* start level (config 0) or near the top of the ramp (config 1).
LDC RAMP DCPATH 1e6
VSHIFT DCPATH SUM {shift}

.control
* configurations: ramp at the start level, ramp near the top, reset
set failed = 0
foreach config 0 1 2
  alterparam config = $config
  reset
  alter vprobe acmag=1
  alter iprobe acmag=0
  op
  if v(vstart) < 0.05
    echo "error: the bias did not come up in configuration $config"
    set failed = 1
  end
  ac dec 40 1k 1g
  set voltplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 1g
  let loopgain = -1/(1-1/(2*({$voltplot}.i(vprobe)*v(sum)-{$voltplot}.v(sum)*i(vprobe))+{$voltplot}.v(sum)+i(vprobe)))
  let magdb = db(loopgain)
  let phasedeg = 180/pi*cph(loopgain)
  let last = length(magdb) - 1
  if magdb[0] > 0 and magdb[last] < 0
    meas ac fcross when magdb=0 fall=1
    meas ac phcross find phasedeg when magdb=0 fall=1
    let margin = 180 + phcross
    let unity = fcross/1e6
    set pm_$config = "$&margin"
    set gbw_$config = "$&unity"
  else
    echo "error: loop gain never crosses 0 dB in configuration $config"
    set failed = 1
  end
end

* figures only when every configuration crossed
if $failed = 0
  let pm_ramp_deg = $pm_0
  if $pm_1 < pm_ramp_deg
    let pm_ramp_deg = $pm_1
  end
  let pm_reset_deg = $pm_2
  let pm_deg = pm_ramp_deg
  if pm_reset_deg < pm_deg
    let pm_deg = pm_reset_deg
  end
  let gbw_mhz = $gbw_0
  if $gbw_1 < gbw_mhz
    let gbw_mhz = $gbw_1
  end
  if $gbw_2 < gbw_mhz
    let gbw_mhz = $gbw_2
  end
  echo "pm_deg = $&pm_deg"
  echo "pm_ramp_deg = $&pm_ramp_deg"
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "gbw_mhz = $&gbw_mhz"
  echo "pm_ramp_start_deg = $pm_0"
  echo "pm_ramp_top_deg = $pm_1"
  echo "gbw_ramp_start_mhz = $gbw_0"
  echo "gbw_reset_mhz = $gbw_2"
end
.endc

.end
