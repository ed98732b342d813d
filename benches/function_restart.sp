ssadc8 function: 0.40 V then 0.15 V, back to back

.param vdd=1.2
.param tper=20n tclk=10n ten=100n tstart={ten+2u} tconv={267*tper}
.param tfirst={tstart+10n} tend={tfirst+2*tconv+10*tper}
* VIN from a pixel source follower on its column line
.param rsource=20k ccolumn=2p
.include macro.inc

* START stays high, so the second conversion starts on the edge after the first one ends. VIN
* moves two cycles into its reset phase, the hardest restart: a full ramp ends and the lowest input follows.
Vstart start_drive 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd})
Vvin vin_drive 0 pwl(0 0.40 {tfirst+tconv+2*tper} 0.40 {tfirst+tconv+2*tper+1n} 0.15)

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
wrdata function_restart.dat v(clk) v(rst) v(xcore.ramp) v(vin) v(vin_drive) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd)
.endc
.end
