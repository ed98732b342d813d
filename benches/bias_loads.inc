* cgm_bias and the slope array with their real loads and an ammeter in every branch; no latch, no logic
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/slope_idac.spice
.include $ROOT/spice/ramp_ota.spice
.include $ROOT/spice/ramp_int.spice
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice

* EN buffer as in the core
Xen_inv enb en vdd 0 sg13g2_inv_1
Xen_buf eni enb vdd 0 sg13g2_inv_2

Xbias vdd 0 eni enb ota_bias cmp_bias slope_bias trim_bias vstart cgm_bias

* slope array on the SLOPE pins
.include $ROOT/benches/slope_pins.inc
Xslope vdd 0 slope_bias s0 s1 s2 s3 s4 s5 ramp_bias slope_idac

* ammeters, positive for the design direction
Vi_ota ota_load ota_bias 0
Vi_cmp cmp_load cmp_bias 0
Vi_trim trim_load trim_bias 0
Vi_ramp ramp_bias ramp_load 0

Xramp vdd 0 vstart ota_load ramp_load rst enb ramp ramp_int
Xpreamp vdd 0 ramp vin outp outn cmp_load enb cmp_preamp
Xtrim vdd 0 trim_load 0 0 0 0 0 0 outp outn trim_idac

* comparator input at mid range, latch estimate on the preamp outputs
Vvin vin 0 0.3
Cw_ramp ramp 0 15f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
