trim_idac settling: code steps on the pins into the preamp's load
.include $ROOT/spice/trim_idac.spice

.param vdd=1.2
VDD vdd 0 {vdd}

* bias: IB_TRIM's 2 uA design value, drawn out of the bias diode
IIB ib 0 2u

* Code sequence, 300 ns a code from code 0. The steps cover the bits' worst carries
* (15 to 16 and back on each side), full scale on and off (0 to 31, 31 to 0), across the sign at
* full scale (31 to 63 and back) and at one unit (1 to 0 to 33 to 0), and the small steps 3 to 4
* and 2 to 1. Each pin follows its bit of VCODE through 1 kohm and 100 fF, an edge of about
* 0.2 ns as from the tester's bridges.
VCODE code 0 pwl(0 0 300n 0 300.001n 15 600n 15 600.001n 16 900n 16 900.001n 15 1200n 15 1200.001n 31
+ 1500n 31 1500.001n 0 1800n 0 1800.001n 31 2100n 31 2100.001n 63 2400n 63 2400.001n 31
+ 2700n 31 2700.001n 1 3000n 1 3000.001n 0 3300n 0 3300.001n 33 3600n 33 3600.001n 0 3900n 0
+ 3900.001n 3 4200n 3 4200.001n 4 4500n 4 4500.001n 2 4800n 2 4800.001n 1 5100n 1
+ 5100.001n 47 5400n 47 5400.001n 48 5700n 48 5700.001n 47 6000n 47 6000.001n 63 6300n 63
+ 6300.001n 0)
BT0 drive0 0 V={vdd}*(floor(v(code)+0.001)-2*floor(v(code)/2+0.001))
BT1 drive1 0 V={vdd}*(floor(v(code)/2+0.001)-2*floor(v(code)/4+0.001))
BT2 drive2 0 V={vdd}*(floor(v(code)/4+0.001)-2*floor(v(code)/8+0.001))
BT3 drive3 0 V={vdd}*(floor(v(code)/8+0.001)-2*floor(v(code)/16+0.001))
BT4 drive4 0 V={vdd}*(floor(v(code)/16+0.001)-2*floor(v(code)/32+0.001))
BT5 drive5 0 V={vdd}*(floor(v(code)/32+0.001)-2*floor(v(code)/64+0.001))
RT0 drive0 t0 1k
RT1 drive1 t1 1k
RT2 drive2 t2 1k
RT3 drive3 t3 1k
RT4 drive4 t4 1k
RT5 drive5 t5 1k
CT0 t0 0 100f
CT1 t1 0 100f
CT2 t2 0 100f
CT3 t3 0 100f
CT4 t4 0 100f
CT5 t5 0 100f

XDUT vdd 0 ib t0 t1 t2 t3 t4 t5 outl outr trim_idac

* Load as in the step bench: each output into an ammeter and a copy of cmp_preamp's XM3,
* diode-connected and carrying its 20 uA half of the tail. The diode node's own time constant is
* well under a nanosecond, so the currents are the DAC's.
VML outl loadl 0
VMR outr loadr 0
XLL loadl loadl 0 0 sg13_lv_nmos w=14u l=1.5u ng=2
XLR loadr loadr 0 0 sg13_lv_nmos w=14u l=1.5u ng=2
ITL vdd loadl 20u
ITR vdd loadr 20u

.save v(code) i(vml) i(vmr)

.control
set num_threads=1
tran 0.1n 6.6u
set wr_singlescale
set wr_vecnames
let i_outl = i(vml)
let i_outr = i(vmr)
wrdata dac_settle.dat v(code) i_outl i_outr
echo "dac settle run done"
.endc

.end
