* comparator preamp, PMOS pair with NMOS mirror load
.subckt cmp_preamp VDD VSS INP INN OUTP OUTN IB ENB

* local enable
XMIP EN ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter, static
XMIN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter, static

* bias and tail
XMB IB IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1 $ 5 uA diode, same L and density as the tail
XMT TAIL IB VDD VDD sg13_lv_pmos w=40u l=1u ng=8 $ 8 x diode for 40 uA
XMPD IB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds the tail off in power-down

* input pair
* The tail follows the ramp, so the VIN device's gate charge moves with it and its current flows
* through the source resistance. Its gate capacitance, mostly set by W, is kept small for that.
XM1 OUTN INP TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4 $ WL 10 um2, 0.7 mV sigma; W/L 40 keeps weak inversion for headroom at slow
XM2 OUTP INN TAIL TAIL sg13_lv_pmos w=20u l=0.5u ng=4 $ matched to XM1; 0.17 mV shift behind 20 kohm at typical, 0.49 with 40u/1u

* mirror load
XM3 OUTN OUTN VSS VSS sg13_lv_nmos w=14u l=1.5u ng=2 $ WL 21 um2, L set for 4.5 ns output tau at slow
XM4 OUTP OUTN VSS VSS sg13_lv_nmos w=14u l=1.5u ng=2 $ matched to XM3

* Output shunt. OUTP alone is high impedance (about 83 kohm of XM2 and XM4), and its time constant is
* the comparator's delay on the conversion ramp: 5.4 ns, 0.28 count at typical (lag bench). 100 kohm
* from OUTP to OUTN halves the resistance and brings the delay to about 1.2 ns; the gain falls from about 24
* to 13. Two equal halves put the same resistor parasitic on both outputs.
XRS1 OUTP RSMID VSS rppd w=0.5u l=96u b=0 $ 50 kohm, narrow rppd for area
XRS2 RSMID OUTN VSS rppd w=0.5u l=96u b=0 $ matched to XRS1

* power-down clamps
XMC1 OUTN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, equal load on both outputs
XMC2 OUTP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, equal load on both outputs
.ends cmp_preamp
