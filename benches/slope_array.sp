slope_idac linearity: all 64 SLOPE codes, fed by cgm_bias and loaded by ramp_int's sink
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/slope_idac.spice
.include $ROOT/spice/ramp_ota.spice
.include $ROOT/spice/ramp_int.spice

.param vdd=1.2
VDD vdd 0 {vdd}

* bias, enabled through the core's EN buffer
REN vdd en 1k
XEN_INV enb en vdd 0 sg13g2_inv_1
XEN_BUF eni enb vdd 0 sg13g2_inv_2
XBIAS vdd 0 eni enb ota_bias cmp_bias slope_bias trim_bias vstart cgm_bias

* The comparator's sinks go straight to VDD. Their drains reach nothing upstream of the output
* mirror, so the preamp and the trim DAC would only add devices to every point.
VCMP cmp_bias vdd 0
VTRIM trim_bias vdd 0

* The operating point has a second solution with the bias off. These guesses lead the first point
* to the running one, every later point starts from the one before, and the post script refuses
* any code whose VSTART stayed low.
.nodeset v(xbias.gp)={vdd-0.58} v(xbias.gn)=0.2 v(xbias.sense)={vdd} v(xbias.kick)=0

* SLOPE pins from the code held as a voltage, so a DC sweep steps all 64 codes
VCODE code 0 0
BS0 s0 0 V={vdd}*(floor(v(code)/1+0.001)-2*floor(v(code)/2+0.001))
BS1 s1 0 V={vdd}*(floor(v(code)/2+0.001)-2*floor(v(code)/4+0.001))
BS2 s2 0 V={vdd}*(floor(v(code)/4+0.001)-2*floor(v(code)/8+0.001))
BS3 s3 0 V={vdd}*(floor(v(code)/8+0.001)-2*floor(v(code)/16+0.001))
BS4 s4 0 V={vdd}*(floor(v(code)/16+0.001)-2*floor(v(code)/32+0.001))
BS5 s5 0 V={vdd}*(floor(v(code)/32+0.001)-2*floor(v(code)/64+0.001))
XSLOPE vdd 0 slope_bias s0 s1 s2 s3 s4 s5 ramp_bias slope_idac

* array output through an ammeter into the ramp integrator, held in reset
VIRAMP ramp_bias ramp_load 0
VRST rst 0 {vdd}
XRAMP vdd 0 vstart ota_bias ramp_load rst enb ramp ramp_int

.control
dc vcode 0 63 1
set sweepplot = $curplot

* code, array current into IB_RAMP (A), VSTART (V), one row per code
setplot new
let code = {$sweepplot}.v(code)
let i_ramp = {$sweepplot}.i(viramp)
let v_start = {$sweepplot}.v(vstart)
setscale code
set wr_singlescale
set wr_vecnames
wrdata slope_steps.dat i_ramp v_start
echo "slope array run done"
.endc

.end
