ramp restart after a full-scale ramp

.param vdd=1.2
.param ten=100n trelease=2.1u tper=20n
.param tsecond={trelease+266*tper}
.include bias_loads.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_drive en 1k

* reset until the bias has woken, 256 ramp cycles, 10 reset cycles, then a second ramp
Vrst rst_drive 0 PWL(0 {vdd} {trelease} {vdd} {trelease+100p} 0 {trelease+256*tper} 0 {trelease+256*tper+100p} {vdd} {tsecond} {vdd} {tsecond+100p} 0)
Rrst rst_drive rst 1k

.tran 1n {tsecond+100n}
.save v(ramp) v(rst)

.meas tran ramp_first find v(ramp) at={trelease+5n}
.meas tran ramp_second find v(ramp) at={tsecond+5n}
.meas tran ramp_count20 find v(ramp) at={trelease+20*tper}
.meas tran ramp_count250 find v(ramp) at={trelease+250*tper}
.meas tran start_mv param='ramp_first*1000'
.meas tran ramp_250_mv param='ramp_count250*1000'
.meas tran start_err_mv param='abs(ramp_second-ramp_first)*1000'
.meas tran slope_mv param='(ramp_count250-ramp_count20)*1000/230'

.end
