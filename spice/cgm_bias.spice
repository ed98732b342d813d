* cgm_bias: constant-gm beta-multiplier bias with start-up, power-down clamps and V0 reference

.subckt cgm_bias VDD VSS EN ENB IB_OTA IB_CMP IB_SLOPE IB_TRIM VSTART

* beta-multiplier core
* The 1:8 NMOS pair runs in weak inversion (W/L 24 per unit at 2.3 uA), so the core current is
* n U_T ln(8) / R_B and the rsil temperature coefficient cancels the rise of U_T.
Xcore_n1 gn gn VSS VSS sg13_lv_nmos w=24u l=1u ng=8 $ unit side, weak inversion but gn above 4 U_T at 85 C
Xcore_n2 n2_drain gn rb6 VSS sg13_lv_nmos w=192u l=1u ng=64 $ K = 8, same 3 um fingers as core_n1
Xcasc_n2 casc_drain vc n2_drain VSS sg13_lv_nmos w=24u l=1u ng=8 $ holds core_n2 drain near go, so VDD and DIBL drop out of R_B's voltage
Xcore_p1 gn gp VDD VDD sg13_lv_pmos w=4u l=4u $ long for output resistance against VDD
Xcore_p2 gp gp VDD VDD sg13_lv_pmos w=4u l=4u $ mirror diode, matched to core_p1

* R_B, six rsil units
Xrb1 rb6 rb5 VSS rsil w=0.5u l=330u b=0 $ unit shared with R_V0 for ratio matching
Xrb2 rb5 rb4 VSS rsil w=0.5u l=330u b=0 $ R_B unit
Xrb3 rb4 rb3 VSS rsil w=0.5u l=330u b=0 $ R_B unit
Xrb4 rb3 rb2 VSS rsil w=0.5u l=330u b=0 $ R_B unit
Xrb5 rb2 rb1 VSS rsil w=0.5u l=330u b=0 $ R_B unit
Xrb6 rb1 VSS VSS rsil w=0.5u l=330u b=0 $ R_B unit

* start-up
* sense is charged by a copy of the core current and discharged in power-down. While it is low
* and EN is high, kick pulls gp down and the core takes current. Once the core runs, sense sits
* at VDD and the NOR holds kick low, so nothing flows.
* The core alone would start from leakage or from charge sharing at the EN edge. The keeper holds
* gp at VDD until the core runs, so on a wake from power-down Xstartup is the only way in. On a slow
* supply ramp the K device's leakage can start the core first, while VDD is still under threshold
* and the keeper is too weak to hold gp.
Xstartup gp kick VSS VSS sg13_lv_nmos w=0.5u l=1u $ injects current into the core while it is off
Xkeeper gp sense VDD VDD sg13_lv_pmos w=0.15u l=4u $ holds gp high against leakage until sense rises, weak so kick wins
Xsense_p sense gp VDD VDD sg13_lv_pmos w=0.5u l=4u $ weak core copy, sets how long the kick lasts
Xsense_c sense VSS cap_cmim w=7u l=7u $ 75 fF holds sense low as VDD ramps
Xsense_rst sense ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ resets sense in power-down
Xnor_p1 nor_mid ENB VDD VDD sg13_lv_pmos w=1u l=0.13u $ NOR of sense and ENB
Xnor_p2 kick sense nor_mid VDD sg13_lv_pmos w=1u l=0.13u $ NOR series device
Xnor_n1 kick sense VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR pull-down on sense
Xnor_n2 kick ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR pull-down on ENB

* power-down clamps
Xclamp_gp gp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ core PMOS gates to VDD
Xclamp_gn gn ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ core NMOS gates to VSS
Xclamp_go go ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ output NMOS gates to VSS
Xclamp_vc vc ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ cascode gates to VSS

* The trim DAC's diode line has no clamp of its own. Left floating it sits about 0.17 V under VDD at
* fast and 85 C, and the DAC draws 0.20 uA there against 0.03 uA with the line at VDD.
Xclamp_trim IB_TRIM EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ trim DAC's bias line to VDD

* core_n2 and its cascode sit only tens of mV above threshold at 85 C, so with their gates at VSS
* they still leak about 0.2 uA from gp. The series switch opens that path in power-down.
Xswitch_n2 gp EN casc_drain VSS sg13_lv_nmos w=1u l=0.13u $ small drop at 2.3 uA, little leakage when off

* NMOS output mirror, 1u/4u units at 0.5 uA
Xref_p vc gp VDD VDD sg13_lv_pmos w=4.26u l=4u $ 2.5 uA copy of the core
Xref_n go go VSS VSS sg13_lv_nmos w=5u l=4u ng=5 $ five units carry 2.5 uA
Xref_casc vc vc go VSS sg13_lv_nmos w=24u l=1u ng=8 $ same density as every cascode on vc
Xout_ota ota_mid go VSS VSS sg13_lv_nmos w=10u l=4u ng=10 $ ten units for 5 uA
Xout_cmp cmp_mid go VSS VSS sg13_lv_nmos w=10u l=4u ng=10 $ ten units for 5 uA
Xout_trim trim_mid go VSS VSS sg13_lv_nmos w=4u l=4u ng=4 $ four units for 2 uA

* output cascodes
* Each cascode runs at the current density of ref_casc, so the mirror drains sit at go and the
* short-channel output conductance of the 4 um devices drops out.
Xcasc_ota IB_OTA vc ota_mid VSS sg13_lv_nmos w=48u l=1u ng=16 $ twice ref_casc for 5 uA
Xcasc_cmp IB_CMP vc cmp_mid VSS sg13_lv_nmos w=48u l=1u ng=16 $ twice ref_casc for 5 uA
Xcasc_trim IB_TRIM vc trim_mid VSS sg13_lv_nmos w=19.2u l=1u ng=6 $ 0.8 of ref_casc for 2 uA

* Feed of the slope array's diode. The ramp current comes from slope_idac on IB_SLOPE, and this
* copy's mismatch goes straight into the slope. Through ref_n and a 4-unit output (1 um by 4 um
* fingers) the feed alone gave 3.3% sigma of the ramp current at slow, against 2% for the whole
* slope before, so it has its own long NMOS pair: 0.8% at slow (16 samples, DC).
Xslope_p slope_n gp VDD VDD sg13_lv_pmos w=8.52u l=8u ng=2 $ core copy of 2.45 uA, 68 um2 for matching
Xslope_nd slope_n slope_n VSS VSS sg13_lv_nmos w=4u l=16u ng=1 $ diode, 64 um2; VGS 0.42 to 0.43 V over the corners
Xslope_no IB_SLOPE slope_n VSS VSS sg13_lv_nmos w=4u l=16u ng=1 $ 1:1 into the array's diode, long L for output resistance without a cascode

* V0 reference
* VSTART is a core copy into R_V0, ten units of the R_B resistor, so V0 tracks n U_T ln(8) and
* not the rsil sheet resistance. The MIM capacitor across R_V0 sets the filter time constant.
Xv0_p VSTART gp VDD VDD sg13_lv_pmos w=3.95u l=4u $ core copy of 2.3 uA for V0 = 0.107 V, so the fast start stays 3.8 sigma under 0.140 V
Xrv1 VSTART rv9 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv2 rv9 rv8 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv3 rv8 rv7 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv4 rv7 rv6 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv5 rv6 rv5 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv6 rv5 rv4 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv7 rv4 rv3 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv8 rv3 rv2 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv9 rv2 rv1 VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xrv10 rv1 VSS VSS rsil w=0.5u l=330u b=0 $ R_V0 unit
Xv0_c VSTART VSS cap_cmim w=41u l=41u $ 2.5 pF with 45 kohm of R_V0 gives tau of about 115 ns

.ends cgm_bias
