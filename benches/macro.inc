* ssadc8 macro on its pins: analog core, logic in d_cosim, pin drivers
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/slope_idac.spice
.include $ROOT/spice/ramp_ota.spice
.include $ROOT/spice/ramp_int.spice
.include $ROOT/spice/cmp_inmux.spice
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice
.include $ROOT/spice/cmp_latch.spice
.include $ROOT/spice/ssadc8_core.spice

* supply
Vdd vdd 0 {vdd}

* pin drivers: 100 ps edges behind a source resistance
Vclk clk_drive 0 pulse(0 {vdd} {tclk} 100p 100p {tper/2-100p} {tper})
Rclk clk_drive clk 100
Ven en_drive 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_drive en 1k
Rstart start_drive start 1k
Rvin vin_drive vin {rsource}
Cvin vin 0 {ccolumn}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

.include $ROOT/benches/slope_pins.inc

* TEST pin, low unless a deck sets test_pin=1 after this include; the later value holds
.param test_pin=0
Vtest test_drive 0 {vdd*test_pin}
Rtest test_drive test 1k

Xcore vdd 0 en test clk vin t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 s5 rst cmp clko ssadc8_core

* logic
* One threshold: a band between in_low and in_high reads as X, and 0-X-1 is two rising edges in Verilog.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ssadc8_ctrl.vvp"]
Ain [clko en start cmp test] [dclk den dstart dcmp dtest] to_logic
Actrl [dtest dcmp dstart den dclk] [dvalid dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 drst] ctrl
Aout [drst dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dvalid] [rst code0 code1 code2 code3 code4 code5 code6 code7 valid] from_logic
