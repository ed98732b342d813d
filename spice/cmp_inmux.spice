* comparator input select: RAMP or VIN onto the preamp's ramp input
.subckt cmp_inmux VDD VSS RAMP VIN SEL SELB OUT

* RAMP path, on while SEL is low. The NMOS carries the input range; the PMOS takes over where the
* ramp runs on towards VDD/2 at the end of a conversion.
XMRN RAMP SELB OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 3.0 kohm at slow and 0.40 V, about 0.3 ns (0.015 count) into the pair's gate
XMRP RAMP SEL OUT VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 3 to 6 kohm from 0.7 V up at slow

* VIN path, on while SEL is high, sized as the RAMP path so that both sides load OUT alike
XMVN VIN SEL OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as XMRN
XMVP VIN SELB OUT VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMRP
.ends cmp_inmux
