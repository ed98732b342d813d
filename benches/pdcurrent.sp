ssadc8 power-down current: EN low, CLK running at 50 MHz

.param vdd=1.2
.param tper=20n tclk=10n ten=1 rsource=2k ccolumn=500f
.include macro.inc

Vstart start_drive 0 0
Vvin vin_drive 0 0.3

.tran 1n 1.2u
.meas tran idd_avg avg i(Vdd) from=0.2u to=1.2u
.meas tran idd_ua param='-idd_avg*1e6'

.save vdd#branch

.end
