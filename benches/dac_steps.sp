trim_idac step linearity: 63 codes into the preamp's load
.include $ROOT/spice/trim_idac.spice

.param vdd=1.2
VDD vdd 0 {vdd}

* bias: IB_TRIM's 2 uA design value, drawn out of the bias diode
IIB ib 0 2u

* code pins, set by alter below
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0

XDUT vdd 0 ib t0 t1 t2 t3 t4 t5 outl outr trim_idac

* Load: each output into an ammeter and a copy of cmp_preamp's XM3, diode-connected and carrying its
* 20 uA half of the 40 uA tail, so the DAC sees the preamp's output level at every corner (about
* 0.35 to 0.45 V); OUTP, the undiode side, is held near OUTN by the shunt and the balance.
VML outl loadl 0
VMR outr loadr 0
XLL loadl loadl 0 0 sg13_lv_nmos w=14u l=1.5u ng=2
XLR loadr loadr 0 0 sg13_lv_nmos w=14u l=1.5u ng=2
ITL vdd loadl 20u
ITR vdd loadr 20u

.control
op
let vddv = v(vdd)
set codeplot = $curplot
let n = 0
let codes = vector(63)
let il = vector(63)
let ir = vector(63)
let code = 0
* code 32 is code 0's zero magnitude, so 63 distinct settings
while code < 64
  if code ne 32
    let level = vddv * (code - 2 * floor(code / 2))
    alter vt0 dc = $&level
    let level = vddv * (floor(code / 2) - 2 * floor(code / 4))
    alter vt1 dc = $&level
    let level = vddv * (floor(code / 4) - 2 * floor(code / 8))
    alter vt2 dc = $&level
    let level = vddv * (floor(code / 8) - 2 * floor(code / 16))
    alter vt3 dc = $&level
    let level = vddv * (floor(code / 16) - 2 * floor(code / 32))
    alter vt4 dc = $&level
    let level = vddv * floor(code / 32)
    alter vt5 dc = $&level
    op
    let {$codeplot}.il[{$codeplot}.n] = i(vml)
    let {$codeplot}.ir[{$codeplot}.n] = i(vmr)
    let {$codeplot}.codes[{$codeplot}.n] = {$codeplot}.code
    let {$codeplot}.n = {$codeplot}.n + 1
    setplot $codeplot
  end
  let code = code + 1
end

* code, current out of OUTL, current out of OUTR (A), one row per code
setplot new
let code = {$codeplot}.codes
let i_outl = {$codeplot}.il
let i_outr = {$codeplot}.ir
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_steps.dat i_outl i_outr
echo "dac steps run done"
.endc

.end
