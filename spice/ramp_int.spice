* ramp integrator, with the loop break brought out for the loop bench
.subckt ramp_int VDD VSS VSTART IB_OTA IB_RAMP RST ENB RAMP
Xloop VDD VSS VSTART IB_OTA IB_RAMP RST ENB RAMP SUM SUM ramp_int_open
.ends ramp_int

* SUM is the summing node, INN the OTA's inverting input. ramp_int ties them, and the loop bench
* opens the loop between them, so the bench and the product share one netlist.
.subckt ramp_int_open VDD VSS VSTART IB_OTA IB_RAMP RST ENB RAMP SUM INN

Xota VDD VSS VSTART INN RAMP IB_OTA ENB ramp_ota

* integrating capacitor
* The bottom plate goes on RAMP, where the OTA output drives it, to keep the summing node light.
Xcint SUM RAMP cap_cmim w=51.6u l=51.6u $ 4.0 pF, square for the layout
Cbottom RAMP VSS 27f $ wire load estimate: C_int bottom plate to substrate
Csum SUM VSS 5f $ wire load estimate: summing node routing

* reset switch
Xreset RAMP RST SUM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 1.5 kohm for 200 ns reset, small channel charge for the pedestal

* ramp current sink
* The cascode is far wider than the diode, so it holds the diode drain near 0.12 V (PTAT) and the
* diode sees the same low drain voltage as the sink on the summing node. A plain diode sits at
* 0.06 to 0.2 V over corners and put the ratio 10 to 20% off.
Xsinkcascode IB_RAMP IB_RAMP SINKREF VSS sg13_lv_nmos w=80u l=0.5u ng=8 $ W/L 160x the diode's for the drain shift
Xsinkdiode SINKREF IB_RAMP VSS VSS sg13_lv_nmos w=12u l=12u ng=4 $ 1.3 uA, four 3 um fingers like the sink
Xsink SUM IB_RAMP VSS VSS sg13_lv_nmos w=3u l=12u ng=1 $ quarter of the diode for 0.33 uA, 36 um2 for matching

* power-down
Xsinkoff IB_RAMP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ mirror gate to VSS
Xclamp RAMP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds RAMP at VSS
.ends ramp_int_open
