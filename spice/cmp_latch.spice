* clocked comparator latch, PMOS-input StrongARM and NOR SR latch
.subckt cmp_latch VDD VSS INP INN CLK OUT

* clock inverter
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the tail and four reset gates in under 100 ps
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the PMOS width for a centred threshold

* StrongARM core
XMT TAIL CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ tail switch, on while CLK is high
XM1 P1 INP TAIL TAIL sg13_lv_pmos w=0.5u l=0.13u ng=1 $ PMOS pair for the 0.3 to 0.5 V preamp level, minimum for low kickback
XM2 P2 INN TAIL TAIL sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to XM1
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
