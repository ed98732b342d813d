power-down bench's settings loop on resistors: each low pin draws from VDD, TEST's half draws more
.param vdd=1.32
Vdd vdd 0 {vdd}
Vlogic vdd vdd_logic 0
Rlogic vdd_logic 0 1meg
Ilogic vdd_logic 0 pwl(0 0 0.3u 0 0.3001u 0.5u)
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
Rs0 vdd s0 1meg
Rs5 vdd s5 2meg
Rt0 vdd t0_drive 5meg
Rt5 vdd t5_drive 3meg
Rvin vdd vin_drive 1meg
Rstart vdd start_drive 7meg
