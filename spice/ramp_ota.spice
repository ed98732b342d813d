* ramp integrator OTA, two-stage Miller
.subckt ramp_ota VDD VSS INP INN OUT IB ENB

* local enable
Xenp EN ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter, drives gates only
Xenn EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter

* bias mirror
Xbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ 5 uA diode, long L for mirror accuracy
Xtail TAIL IB VDD VDD sg13_lv_pmos w=16u l=1u ng=4 $ 4x the diode for the 20 uA tail
Xload OUT IB VDD VDD sg13_lv_pmos w=20u l=1u ng=5 $ 5x the diode for the 25 uA second stage

* input pair
* Its offset adds straight to the ramp start, so the pair is sized for matching. The larger gate
* kicks VSTART harder on each reset, which the 2.5 pF filter in cgm_bias absorbs.
Xp1 D1 INN TAIL VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ 10 um2 for 0.7 mV sigma, weak inversion at 10 uA
Xp2 D2 INP TAIL VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ matched to Xp1, ABBA with it

* mirror load
Xn1 D1 D1 VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 16 um2 for matching, W/L 4 for Vgs of 0.42 V at slow
Xn2 D2 D1 VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ matched to Xn1, ABBA with it

* second stage
* At the ramp start (OUT near 0.11 V) Xn3 is just out of saturation and the loop gain drops to
* about 34 dB. That only moves the start level, which the reset sets again every conversion.
Xn3 OUT D2 VSS VSS sg13_lv_nmos w=10u l=1u ng=5 $ 2.5x the load density for 25 uA

* compensation
Xnull D2 EN CZ VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ triode, about 3 kohm, near 1/gm of Xn3
Xcc CZ OUT cap_cmim w=36.5u l=36.5u $ 2 pF, GBW 9 MHz and slew 6 V/us at slow

* power-down
Xbiasoff IB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ lifts the PMOS gates to VDD
Xstageoff D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the second stage off
.ends ramp_ota
