ssadc8 function: 0.16 V, 0.40 V, then 0.15 V, back to back

.param vdd=1.2
.param tper=20n tclk=10n ten=100n tstart={ten+2u} tconv={267*tper}
.param tfirst={tstart+10n} tend={tfirst+3*tconv+10*tper}
.param rsource=2k ccolumn=500f
.include macro.inc

* START stays high, so each conversion starts on the edge after the last one ends. VIN moves two
* cycles into each reset phase.
Vstart start_drive 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
Vvin vin_drive 0 pwl(0 0.16 {tfirst+tconv+2*tper} 0.16 {tfirst+tconv+2*tper+1n} 0.40 {tfirst+2*tconv+2*tper} 0.40 {tfirst+2*tconv+2*tper+1n} 0.15)

.tran 1n {tend}


.control
set wr_singlescale
set wr_vecnames
save clk rst xcore.ramp vin valid code0 code1 code2 code3 code4 code5 code6 code7 vdd#branch
run
wrdata function.dat v(clk) v(rst) v(xcore.ramp) v(vin) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd)
.endc
.end
