power-down bench's settings loop on transconductors: each high pin draws from VDD, the half before TEST draws more
.param vdd=1.32
Vdd vdd 0 {vdd}
Vlogic vdd vdd_logic 0
Rlogic vdd_logic 0 1meg
Ilogic vdd_logic 0 pwl(0 0.5u 0.3u 0.5u 0.3001u 0)
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vt0 t0_drive 0 0
Vt1 t1_drive 0 0
Vt2 t2_drive 0 0
Vt3 t3_drive 0 0
Vt4 t4_drive 0 0
Vt5 t5_drive 0 0
Vvin vin_drive 0 0.3
Vstart start_drive 0 0
Gs0 vdd 0 s0 0 1u
Gs5 vdd 0 s5 0 0.5u
Gt0 vdd 0 t0_drive 0 0.2u
Gt5 vdd 0 t5_drive 0 {1u/3}
Gvin vdd 0 vin_drive 0 1u
Gstart vdd 0 start_drive 0 {1u/7}
