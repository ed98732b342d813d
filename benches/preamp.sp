cmp_preamp output time constant, loaded by the latch input stage and the trim DAC
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/cmp_latch.spice
.include $ROOT/spice/trim_idac.spice

.param vdd=1.2
VDD VDD 0 {vdd}

* bias currents pulled out of the two diode nodes, enabled
IBCMP IB_CMP 0 5u
IBTRIM IB_TRIM 0 2u
VENB ENB 0 0

* INP is VBAL plus a step of +-0.5 mV, VBAL set to the balance point before the transient
VIN INN 0 0.3
VBAL INPB 0 0.3
VSTEP INP INPB dc -0.5m pwl(0 -0.5m 10n -0.5m 10.1n 0.5m 70n 0.5m 70.1n -0.5m)

XCMP VDD 0 INP INN OUTP OUTN IB_CMP ENB cmp_preamp

* next stage: the latch with its clock held low, so only its input stage loads, and the trim DAC at code 0
VCLK CLKL 0 0
Xlatch VDD 0 OUTP OUTN IB_CMP CLKL DECIDE cmp_latch
Xtrim VDD 0 IB_TRIM 0 0 0 0 0 0 OUTP OUTN trim_idac

.save v(inp) v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames

* balance point
dc VBAL 0.27 0.33 0.1m
let diff = v(outp) - v(outn)
meas dc balance_v find v(inp) when diff=0

* step about it, up at 10 ns and down at 70 ns
alter vbal dc = balance_v
tran 10p 130n
wrdata preamp.dat v(inp) v(outp) v(outn)
.endc

.end
