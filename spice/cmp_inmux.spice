* comparator input select: RAMP or VIN onto the preamp's ramp input
.subckt cmp_inmux VDD VSS RAMP VIN SEL SELB OUT

* RAMP path, on while SEL is low. The NMOS carries the input range; the PMOS takes over where the
* ramp runs on towards VDD/2 at the end of a conversion.
XMRN RAMP SELB OUT VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ 1.3 kohm at slow and 0.40 V; at 2u (3.0 kohm) the lag at slow rose by 0.03 count
XMRP RAMP SEL OUT VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ under 13 kohm from 0.5 V up at slow; at 2u function_restart stopped at typical on a time step too small

* VIN path, on while SEL is high. It only has to settle a DC level in test mode.
XMVN VIN SEL OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 1.3 kohm at slow and 0.30 V; at 1u the conversion deck's operating point failed at slow
XMVP VIN SELB OUT VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMRP, for a VIN forced above the input range
.ends cmp_inmux
