* clocked comparator latch, PMOS-input StrongARM and NOR SR latch
.subckt cmp_latch VDD VSS INP INN IB CLK OUT
* IB is the preamp's PMOS bias diode gate (IB_CMP), which the preamp pulls to VDD in power-down

* Input stage. The StrongARM's kick used to land on OUTP, the preamp's high-impedance side, about ten
* times harder than on the diode side OUTN, a systematic -0.35 mV offset (lag bench, typical). This
* stage takes the kick on two equal diode nodes, where it is common mode, and shows the preamp only
* the steady gates of its pair. The cross-coupled pair cancels half of each diode's conductance for a
* difference and adds to it for a common-mode kick, so the stage's gain is about 2.3 (1.1 with the
* diodes alone) and the StrongARM's own offset counts about half as much at the preamp outputs.
XMIT ITAIL IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2 $ twice the preamp's 5 uA bias diode, same L; off with it in power-down
XMI1 SN INP ITAIL ITAIL sg13_lv_pmos w=2u l=0.3u ng=1 $ 5 uA, small gates load the preamp outputs by about 3 fF
XMI2 SP INN ITAIL ITAIL sg13_lv_pmos w=2u l=0.3u ng=1 $ matched to XMI1
XMD1 SN SN VSS VSS sg13_lv_nmos w=1u l=0.7u ng=1 $ diode, sits near 0.37 V, inside the StrongARM pair's input range
XMD2 SP SP VSS VSS sg13_lv_nmos w=1u l=0.7u ng=1 $ matched to XMD1
XMX1 SN SP VSS VSS sg13_lv_nmos w=0.5u l=0.7u ng=1 $ half of XMD's gm; more gain costs delay on the ramp
XMX2 SP SN VSS VSS sg13_lv_nmos w=0.5u l=0.7u ng=1 $ matched to XMX1

* clock inverter
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the tail and four reset gates in under 100 ps
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the PMOS width for a centred threshold

* StrongARM core
XMT TAIL CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ tail switch, on while CLK is high
XM1 P1 SP TAIL TAIL sg13_lv_pmos w=0.5u l=0.13u ng=1 $ PMOS pair for the 0.3 to 0.5 V preamp level, minimum for low kickback
XM2 P2 SN TAIL TAIL sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to XM1
XM3 X1 X2 P1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ cross-coupled pair, small for low switched charge
XM4 X2 X1 P2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ matched to XM3
XM5 X1 X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ cross-coupled pull-down
XM6 X2 X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to XM5

* reset while CLK is low
XMR1 P1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum reset switch
XMR2 P2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum reset switch
XMR3 X1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum reset switch
XMR4 X2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum reset switch

* SR latch, X2 sets and X1 resets
XMSP1 QA X1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR series PMOS, twice the NMOS width
XMSP2 Q QB QA VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR series PMOS
XMSN1 Q X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pull-down, minimum
XMSN2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pull-down, minimum
XMSP3 QC X2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR series PMOS, twice the NMOS width
XMSP4 QB Q QC VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR series PMOS
XMSN3 QB X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pull-down, minimum
XMSN4 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pull-down, minimum

* Held-clock detector. DET rises only when CLK stays low for far longer than half a period, and then
* clears Q. Without it the DC solution with CLK low can be the SR latch's metastable point, which
* draws about 25 uA in power-down.
XMDP DET CLK VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 $ weak charge, DET stays under 0.1 V in a 10 ns low phase
XMDN DET CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears DET within each high phase
XMDC VDD DET VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ MOS capacitor on DET, inverted while DET is low
XMSR Q DET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ outweighs the two series PMOS of the Q gate

* output buffer
XMOP OUT QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the counter input and wiring
XMON OUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the counter input and wiring
.ends cmp_latch
