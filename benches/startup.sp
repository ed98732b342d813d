cgm_bias start-up from a VDD ramp with EN high

.param vdd=1.2
.param t_ramp=1u
.param t_check={t_ramp+2u}
.param t_end={t_ramp+10u}
.param t_stop={t_ramp+10.1u}
.include bias_loads.inc

* supply ramp from 0 V, EN pin tied high, ramp held in reset
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Ren en vdd 1k
Rrst vdd rst 1k

.save i(Vi_ota) i(Vi_cmp) i(Vi_trim) i(Vi_ramp) v(vstart)
* The step limit follows the supply ramp: 10 ns for the fast ramps, 50 ns for the 100 us one.
.param t_max={max(10n, t_ramp/2000)}
.tran 10n {t_stop} 0 {t_max}

.meas tran ota_check find i(Vi_ota) at={t_check}
.meas tran cmp_check find i(Vi_cmp) at={t_check}
.meas tran trim_check find i(Vi_trim) at={t_check}
.meas tran ramp_check find i(Vi_ramp) at={t_check}
.meas tran ota_end find i(Vi_ota) at={t_end}
.meas tran cmp_end find i(Vi_cmp) at={t_end}
.meas tran trim_end find i(Vi_trim) at={t_end}
.meas tran ramp_end find i(Vi_ramp) at={t_end}
.meas tran vstart_end find v(vstart) at={t_end}

.meas tran err_ota param='abs(ota_check-ota_end)/abs(ota_end)*100'
.meas tran err_cmp param='abs(cmp_check-cmp_end)/abs(cmp_end)*100'
.meas tran err_trim param='abs(trim_check-trim_end)/abs(trim_end)*100'
.meas tran err_ramp param='abs(ramp_check-ramp_end)/abs(ramp_end)*100'
.meas tran bias_err_pct param='max(max(err_ota,err_cmp),max(err_trim,err_ramp))'
.meas tran bias_ua param='ota_end*1e6'

.end
