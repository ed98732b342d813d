ssadc8 power-down current: EN low, CLK running at 50 MHz, TEST low then high, logic on the kit's standard cells

.param vdd=1.2
.param tper=20n tclk=10n rsource=2k ccolumn=500f ttest=0.3u

* analog core
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/slope_idac.spice
.include $ROOT/spice/ramp_ota.spice
.include $ROOT/spice/ramp_int.spice
.include $ROOT/spice/cmp_inmux.spice
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice
.include $ROOT/spice/cmp_latch.spice
.include $ROOT/spice/ssadc8_core.spice

* The logic is the synthesised gate netlist (make gates) in place of macro.inc's d_cosim, because
* d_cosim draws no supply current. A missing or empty netlist leaves ssadc8_ctrl undefined.
.include $ROOT/build/ssadc8_ctrl_gates.spice

* supplies, the logic on its own ammeter
Vdd vdd 0 {vdd}
Vlogic vdd vdd_logic 0

* pin drivers as in macro.inc, EN and START low, TEST raised halfway
Vclk clk_drive 0 pulse(0 {vdd} {tclk} 100p 100p {tper/2-100p} {tper})
Rclk clk_drive clk 100
Ven en_drive 0 0
Ren en_drive en 1k
Vstart start_drive 0 0
Rstart start_drive start 1k
Vtest test_drive 0 pwl(0 0 {ttest} 0 {ttest+100p} {vdd})
Rtest test_drive test 1k
Vvin vin_drive 0 0.3
Rvin vin_drive vin {rsource}
Cvin vin 0 {ccolumn}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

.include $ROOT/benches/slope_pins.inc

Xcore vdd 0 en test clk vin t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 s5 rst cmp clko ssadc8_core

* logic, held in reset by EN on rst_n and clocked by the gated CLKO as in the macro; the ports
* follow the subcircuit's line in the gate netlist
Xlogic clko test en start cmp rst code7 code6 code5 code4 code3 code2 code1 code0 valid vdd_logic 0 ssadc8_ctrl

* Ten clock periods from 0.1 us agree with a 0.2 to 1.2 us window within 0.05% at fast, in a quarter
* of its run time. The logic's leakage is flat, and the analog part only sees the CLK pin's edges.
* The same ten periods follow TEST's edge after 50 ns, and idd_ua is the larger of the two windows.
.tran 1n {ttest+0.25u}
.meas tran idd_avg avg i(Vdd) from=0.1u to={ttest}
.meas tran logic_avg avg i(Vlogic) from=0.1u to={ttest}
.meas tran idd_test_avg avg i(Vdd) from={ttest+50n} to={ttest+0.25u}
.meas tran logic_test_avg avg i(Vlogic) from={ttest+50n} to={ttest+0.25u}
.meas tran idd_low_ua param='-idd_avg*1e6'
.meas tran idd_test_ua param='-idd_test_avg*1e6'
.meas tran idd_ua param='max(idd_low_ua, idd_test_ua)'
.meas tran idd_logic_ua param='logic_avg*1e6'
.meas tran idd_analog_ua param='idd_low_ua-idd_logic_ua'
.meas tran idd_test_logic_ua param='logic_test_avg*1e6'

.save vdd#branch vlogic#branch

.end
