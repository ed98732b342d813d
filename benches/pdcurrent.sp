ssadc8 power-down current: EN low, CLK running at 50 MHz, four static pin settings with TEST low then high, routed logic on the kit's standard cells

.param vdd=1.2
.param tper=20n tclk=10n rsource=20k ccolumn=2p ttest=0.3u

* analog core
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/slope_idac.spice
.include $ROOT/spice/ramp_ota.spice
.include $ROOT/spice/ramp_int.spice
.include $ROOT/spice/cmp_inmux.spice
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice
.include $ROOT/spice/cmp_latch.spice
.include $ROOT/spice/ssadc8_core.spice

* The logic is the OpenROAD flow's final netlist (make gates), in place of macro.inc's d_cosim,
* because d_cosim draws no supply current. A missing or empty netlist leaves ssadc8_ctrl undefined.
.include $ROOT/build/ssadc8_ctrl_routed.spice

* supplies, the logic on its own ammeter
Vdd vdd 0 {vdd}
Vlogic vdd vdd_logic 0

* pin drivers as in macro.inc; EN low, TEST raised halfway, the static pins set by the loop below
Vclk clk_drive 0 pulse(0 {vdd} {tclk} 100p 100p {tper/2-100p} {tper})
Rclk clk_drive clk 100
Ven en_drive 0 0
Ren en_drive en 1k
Vstart start_drive 0 0
Rstart start_drive start 1k
Vtest test_drive 0 pwl(0 0 {ttest} 0 {ttest+100p} {vdd})
Rtest test_drive test 1k
Vvin vin_drive 0 0.3
Rvin vin_drive vin {rsource}
Cvin vin 0 {ccolumn}
Vt0 t0_drive 0 0
Vt1 t1_drive 0 0
Vt2 t2_drive 0 0
Vt3 t3_drive 0 0
Vt4 t4_drive 0 0
Vt5 t5_drive 0 0
Rt0 t0_drive t0 1k
Rt1 t1_drive t1 1k
Rt2 t2_drive t2 1k
Rt3 t3_drive t3 1k
Rt4 t4_drive t4 1k
Rt5 t5_drive t5 1k
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0

Xcore vdd 0 en test clk vin t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 s5 rst cmp clko ssadc8_core

* logic, held in reset by EN on rst_n and clocked by the gated CLKO as in the macro; the ports
* follow the subcircuit's line in the routed netlist, which make writes in name order
Xlogic clko cmp code0 code1 code2 code3 code4 code5 code6 code7 rst en start test valid vdd_logic 0 ssadc8_ctrl

* At the ss crossings the operating point of some settings ended in NaN through every stepping
* method. A 1e13 ohm shunt on each node lets it converge, and it adds about 0.2 nA at 1.32 V over
* the deck's nodes.
.option rshunt=1e13

.save vdd#branch vlogic#branch s0 s1 s2 s3 s4 s5 t0_drive t1_drive t2_drive t3_drive t4_drive t5_drive vin_drive start_drive

* Ten clock periods from 0.1 us agree with a 0.2 to 1.2 us window within 0.05% at fast, in a quarter
* of its run time. The logic's leakage is flat, and the analog part only sees the CLK pin's edges.
* The same ten periods follow TEST's edge at ttest (0.3 us) after 50 ns, and the windows below are
* written out in time. Each setting is a run of its own from its own operating point, because
* nodes that float in power-down settle only through leakage.
.control
* the loop's own vectors live in this plot, because each run makes the current plot a new one
setplot new
set loop = $curplot
let vddv = @vdd[dc]

* settings: design slope, SLOPE 0, SLOPE 21 with TRIM +31 at VIN 0.40 V and START high, SLOPE 63
* with TRIM -31. A TRIM code holds the side in TRIM5 and the size in TRIM4 to TRIM0.
compose slope_codes values 58 0 21 63
compose trim_codes values 0 0 31 63
compose vin_levels values 0.3 0.3 0.4 0.3
compose start_levels values 0 0 1 0
let worst = -1
let measured = 0
let worst_logic = 0
let worst_analog = 0
let k = 0

foreach name design slope0 mixed slope63
  setplot $loop
  * each pin at VDD or 0 by its bit of the setting's codes
  let slope_code = slope_codes[k]
  let trim_code = trim_codes[k]
  foreach bit 0 1 2 3 4 5
    let weight = 2^$bit
    let level = vddv * (floor(slope_code / weight) - 2 * floor(slope_code / (2 * weight)))
    alter vs$bit dc = $&level
    let level = vddv * (floor(trim_code / weight) - 2 * floor(trim_code / (2 * weight)))
    alter vt$bit dc = $&level
  end
  let level = vin_levels[k]
  alter vvin dc = $&level
  let level = vddv * start_levels[k]
  alter vstart dc = $&level
  let value = slope_codes[k]
  set slope_code = $&value
  let value = trim_codes[k]
  set trim_code = $&value
  let value = vin_levels[k]
  set vin_level = $&value
  let value = start_levels[k]
  set start_level = $&value
  set half = $&vddv
  unset total logic analog pins
  tran 1n 0.55u

  * the pins as they stood in the run, read back from their nodes
  let half = $half / 2
  let slope_read = 0
  let trim_read = 0
  foreach bit 0 1 2 3 4 5
    let slope_read = slope_read + 2^$bit * (mean(v(s$bit)) gt half)
    let trim_read = trim_read + 2^$bit * (mean(v(t{$bit}_drive)) gt half)
  end
  let start_read = mean(v(start_drive)) gt half
  let vin_read = mean(v(vin_drive))
  let pins_ok = (slope_read eq $slope_code) and (trim_read eq $trim_code) and (start_read eq $start_level) and (abs(vin_read - $vin_level) lt 1m)
  if pins_ok
    set pins
  end

  * Each run's measures land in its own new plot, so one that fails leaves no vector and stops the run.
  meas tran idd_low avg i(vdd) from=0.1u to=0.3u
  meas tran idd_test avg i(vdd) from=0.35u to=0.55u
  meas tran logic_low avg i(vlogic) from=0.1u to=0.3u
  meas tran logic_test avg i(vlogic) from=0.35u to=0.55u
  let total = -1e6 * idd_low
  let logic = 1e6 * logic_low
  if -1e6 * idd_test > total
    let total = -1e6 * idd_test
    let logic = 1e6 * logic_test
  end
  let analog = total - logic
  echo "idd_{$name}_ua = $&total"
  echo "idd_{$name}_logic_ua = $&logic"
  echo "idd_{$name}_analog_ua = $&analog"
  set total = $&total
  set logic = $&logic
  set analog = $&analog

  setplot $loop
  if $?pins & $?analog
    let measured = measured + 1
    if $total > worst
      let worst = $total
      let worst_logic = $logic
      let worst_analog = $analog
    end
  end
  let k = k + 1
end

* A setting that gave no figure leaves idd_ua out, so the row fails.
if measured = k
  echo "idd_ua = $&worst"
  echo "idd_logic_ua = $&worst_logic"
  echo "idd_analog_ua = $&worst_analog"
else
  echo "pdcurrent: only $&measured of $&k settings measured"
end
.endc

.end
