ssadc8 function: 0.16 V alone

.param vdd=1.2
.param tper=20n tclk=10n ten=100n tstart={ten+2u} tend={tstart+270*tper}
* VIN from a pixel source follower on its column line
.param rsource=20k ccolumn=2p
.include macro.inc

Vstart start_drive 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstart+20n} {vdd} {tstart+20.1n} 0)
Vvin vin_drive 0 0.16

* The run takes the configuration's reltol (1e-4), as the block benches do. The logic's XSPICE
* devices make ngspice cut trtol from 7 to 1 for the whole circuit, which costs a third of the time
* points and moves no code, so xtrtol puts the default back (design notes, Whole-macro tolerance).
.tran 1n {tend}


.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save clk rst xcore.ramp vin vin_drive valid code0 code1 code2 code3 code4 code5 code6 code7 vdd#branch
run
wrdata function_single.dat v(clk) v(rst) v(xcore.ramp) v(vin) v(vin_drive) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd)
.endc
.end
