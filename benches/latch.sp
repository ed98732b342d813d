latch decision behind the preamp, 0.2 mV about the preamp's balance point
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice

.param vdd=1.2
.param period=20n
.param first=20n
VDD VDD 0 {vdd}
VENB ENB 0 0

* bias currents pulled out of the diodes
IBCMP IB_CMP 0 5u
IBTRIM IB_TRIM 0 2u

* The ramp side sits VOFF plus VSTEP above VIN. VOFF is set to the preamp's balance point below, and
* VSTEP flips between +0.2 mV and -0.2 mV at each falling clock edge, so that every strobe moves OUT.
VVIN VIN 0 0.3
VOFF MID VIN 0
VSTEP RAMP MID pwl(0 0 10n 0 10.1n 0.2m
+ 30n 0.2m 30.1n -0.2m 50n -0.2m 50.1n 0.2m 70n 0.2m 70.1n -0.2m 90n -0.2m 90.1n 0.2m
+ 110n 0.2m 110.1n -0.2m 130n -0.2m 130.1n 0.2m 150n 0.2m 150.1n -0.2m 170n -0.2m 170.1n 0.2m
+ 190n 0.2m 190.1n -0.2m 210n -0.2m 210.1n 0.2m)

* CLKL high from 50 % to 50 % for half the period
VCLK CLKL 0 pulse(0 {vdd} {first} 100p 100p {period/2 - 100p} {period})

Xpreamp VDD 0 RAMP VIN OUTP OUTN IB_CMP ENB cmp_preamp
Xtrim VDD 0 IB_TRIM 0 0 0 0 0 0 OUTP OUTN trim_idac
Xlatch VDD 0 OUTP OUTN IB_CMP CLKL DECIDE cmp_latch

.save v(clkl) v(decide) v(ramp) v(mid) v(outp) v(outn)

.control
* balance point of the preamp with the trim DAC at code 0
dc VOFF -5m 5m 10u
let balance = v(outp) - v(outn)
meas dc offset when balance=0
let offset_mv = offset * 1000
echo "preamp_offset_mv = $&offset_mv"
alter VOFF dc = $&offset

tran 10p 230n 0 50p
let step = v(ramp) - v(mid)
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(clkl) v(decide) step
.endc

.end
