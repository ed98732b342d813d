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

* The ramp is smooth and unclocked, so a 10 ns step limit holds every figure to within a tenth of
* its margin at an eighth of the time points (design notes, CI time).
.tran 1n {tsecond+100n} 0 10n
.save v(ramp) v(rst)

.control
run
let release = 2.1u
let period = 20n
let second = release + 266*period

* start levels and reach
let when = release + 5n
meas tran ramp_first find v(ramp) at=$&when
let when = second + 5n
meas tran ramp_second find v(ramp) at=$&when
let when = release + 250*period
meas tran ramp_count250 find v(ramp) at=$&when

* line fit over counts 20 to 250, one point every ten counts
let counts = vector(24)*10 + 20
let levels = vector(24)
let k = 0
while k < 24
  let when = release + counts[k]*period
  meas tran level find v(ramp) at=$&when
  let levels[k] = level
  let k = k + 1
end
let count_mean = mean(counts)
let level_mean = mean(levels)
let slope = mean((counts - count_mean)*(levels - level_mean)) / mean((counts - count_mean)^2)
let intercept = level_mean - slope*count_mean

* residual from the line at a few counts
foreach count 0 2 5 20 128 250
  let when = release + $count*period
  meas tran level find v(ramp) at=$&when
  let residual = 1000*(level - intercept - slope*$count)
  echo "residual_{$count}_mv = $&residual"
end

let start_mv = 1000*ramp_first
let ramp_250_mv = 1000*ramp_count250
let start_err_mv = 1000*abs(ramp_second - ramp_first)
let slope_mv = 1000*slope
echo "start_mv = $&start_mv"
echo "ramp_250_mv = $&ramp_250_mv"
echo "start_err_mv = $&start_err_mv"
echo "slope_mv = $&slope_mv"
.endc

.end
