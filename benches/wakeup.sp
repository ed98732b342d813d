ssadc8 wake-up: bias branches and ramp start level 2 us after EN

.param vdd=1.2
.param ota_design=5u cmp_design=5u trim_design=2u ramp_design=1.24u
.param ten=0.5u tcheck={ten+2u} tfinal={ten+10u}
.include bias_loads.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_drive en 1k
Rrst vdd rst 1k

* Nothing is clocked here, so a 5 ns step limit serves the settling after the wake (design notes, CI time).
.tran 1n {tfinal+100n} 0 5n
.meas tran ota_check find i(Vi_ota) at={tcheck}
.meas tran ota_final find i(Vi_ota) at={tfinal}
.meas tran cmp_check find i(Vi_cmp) at={tcheck}
.meas tran cmp_final find i(Vi_cmp) at={tfinal}
.meas tran trim_check find i(Vi_trim) at={tcheck}
.meas tran trim_final find i(Vi_trim) at={tfinal}
.meas tran ramp_check find i(Vi_ramp) at={tcheck}
.meas tran ramp_final find i(Vi_ramp) at={tfinal}
.meas tran level_check find v(ramp) at={tcheck}
.meas tran level_final find v(ramp) at={tfinal}
.meas tran settle_pct param='100*max(max(abs(ota_check/ota_final-1), abs(cmp_check/cmp_final-1)), max(abs(trim_check/trim_final-1), abs(ramp_check/ramp_final-1)))'
* A branch that never comes up has no running value to settle to, so it reads as 100 %.
.meas tran running param='min(min(ota_final/ota_design, cmp_final/cmp_design), min(trim_final/trim_design, ramp_final/ramp_design))'
.meas tran bias_err_pct param='running < 0.5 ? 100 : settle_pct'
.meas tran ramp_err_mv param='1e3*abs(level_check-level_final)'
.meas tran bias_ua param='1e6*ota_final'
.meas tran vstart_mv param='1e3*level_final'

.save v(ramp) vdd#branch vi_ota#branch vi_cmp#branch vi_trim#branch vi_ramp#branch

.end
