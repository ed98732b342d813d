trim step drift: one trim step at the preamp input at 0, 27 and 85 C
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/cmp_preamp.spice
.include $ROOT/spice/trim_idac.spice
.include $ROOT/spice/cmp_latch.spice

.param vdd=1.2
VDD vdd 0 {vdd}

* bias behind the core's EN buffer, ammeters on the comparator branches
REN vdd en 1k
XEN_INV enb en vdd 0 sg13g2_inv_1
XEN_BUF eni enb vdd 0 sg13g2_inv_2
XBIAS vdd 0 eni enb ota_bias cmp_bias slope_bias trim_bias vstart cgm_bias
VICMP cmp_load cmp_bias 0
VITRIM trim_load trim_bias 0

* first devices of the other bias outputs' loads
XOTA_LOAD ota_bias ota_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XSLOPE_DIODE slope_bias slope_bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* The operating point has a second solution with the bias off. These guesses lead ngspice to the
* running one, and the post script refuses a sweep in which the bias was off.
.nodeset v(xbias.gp)={vdd-0.58} v(xbias.gn)=0.2 v(xbias.sense)={vdd} v(xbias.kick)=0

* TRIM at full scale, T5 from VSIGN: code 31 with VSIGN at 0, code 63 with VSIGN at 1
VSIGN sign 0 0
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 {vdd}
VT4 t4 0 {vdd}
BT5 t5 0 V={vdd}*v(sign)

* comparator with the latch's clock held low, so only its input stage loads the outputs
VRAMP ramp 0 0.3
VVIN vin 0 0.3
VCLK clk 0 0
XPRE vdd 0 ramp vin outp outn cmp_load enb cmp_preamp
XDAC vdd 0 trim_load t0 t1 t2 t3 t4 t5 outp outn trim_idac
XLAT vdd 0 outp outn cmp_load clk out cmp_latch

.control
set wr_singlescale
set wr_vecnames

* Each temperature is one nested sweep: the ramp side about VIN inside, the sign outside. The
* corner's supply holds throughout.
foreach celsius 0 27 85
  option temp=$celsius
  dc vramp 0.27 0.33 0.1m vsign 0 1 1
  wrdata step_drift_{$celsius}.dat v(ramp)-v(vin) v(outp) v(outn) v(sign) v(vstart) i(vitrim) i(vicmp)
end
echo "step drift run done"
.endc

.end
