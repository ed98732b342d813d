* ssadc8 analog core
.subckt ssadc8_core VDD VSS EN TEST CLK VIN T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 S4 S5 RST CMP CLKO

* EN buffer
Xen_inv ENB EN VDD VSS sg13g2_inv_1                $ smallest kit inverter, the pin is static
Xen_buf ENI ENB VDD VSS sg13g2_inv_2               $ drives the clock gate and the bias enables

* Clock gate first on the pin, so nothing fed from VDD toggles in power-down. CLK takes the
* NAND input next to the output, where a toggling gate moves no charge while EN is low.
Xclk_gate CLKB CLK ENI VDD VSS sg13g2_nand2_1      $ 1.1 fF on the CLK pin, the only load that toggles in power-down
Xclk_inv CLKI CLKB VDD VSS sg13g2_inv_2            $ gated clock, held low in power-down
Xclk_out CLKO CLKI VDD VSS sg13g2_buf_1            $ logic clock, stops with the latch clock

* The latch strobes on the falling CLK edge, half a count after the count edge, so the comparator
* lag sits near half a count and the code error is centred on zero instead of lying in -1 to 0 LSB.
* The logic takes each decision on the next rising edge.
Xclk_latch CLKL CLKI ENB VDD VSS sg13g2_nor2_1     $ inverted gated clock, held low in power-down

* Test mode select, gated by EN so that TEST high in power-down leaves the ramp path selected and
* draws nothing.
Xtest_gate SELB TEST ENI VDD VSS sg13g2_nand2_1    $ smallest kit NAND, the pin is static
Xtest_inv SEL SELB VDD VSS sg13g2_inv_1            $ static, drives two switch gates

* RST buffer
Xrst_inv RSTB RST VDD VSS sg13g2_inv_1             $ bridge input seen as a gate
Xrst_buf RSTI RSTB VDD VSS sg13g2_inv_1            $ drives the reset switch gates of ramp_int only

* bias and ramp
Xbias VDD VSS ENI ENB IB_OTA IB_CMP IB_SLOPE IB_TRIM VSTART cgm_bias
Xslope VDD VSS IB_SLOPE S0 S1 S2 S3 S4 S5 IB_RAMP slope_idac
Xramp VDD VSS VSTART IB_OTA IB_RAMP RSTI ENB RAMP ramp_int

* comparator
Xinmux VDD VSS RAMP VIN SEL SELB INP cmp_inmux
Xpreamp VDD VSS INP VIN OUTP OUTN IB_CMP ENB cmp_preamp
Xtrim VDD VSS IB_TRIM T0 T1 T2 T3 T4 T5 OUTP OUTN trim_idac
Xlatch VDD VSS OUTP OUTN IB_CMP CLKL DECIDE cmp_latch
Xcmp_buf CMP DECIDE VDD VSS sg13g2_buf_1           $ full-swing CMP into the logic

* wire estimates
Cw_ramp RAMP VSS 15f                               $ ramp line to the comparator, about 100 um
Cw_vin VIN VSS 5f                                  $ VIN pin to the pair and the input select
Cw_inp INP VSS 1f                                  $ input select beside the pair
Cw_vstart VSTART VSS 3f                            $ bias to ramp_int
Cw_clkl CLKL VSS 5f                                $ clock line to the latch
Cw_outp OUTP VSS 1f                                $ preamp to latch
Cw_outn OUTN VSS 1f                                $ preamp to latch
.ends ssadc8_core
