* SLOPE pins at the design code 58 (the ramp current of the single mirror that slope_idac
* replaced), each pin at VDD or 0 by its bit of slope_code. A deck may set slope_code again after
* this include, and the later value holds.
.param slope_code=58
Vs0 s0 0 {vdd*(floor(slope_code/1)-2*floor(slope_code/2))}
Vs1 s1 0 {vdd*(floor(slope_code/2)-2*floor(slope_code/4))}
Vs2 s2 0 {vdd*(floor(slope_code/4)-2*floor(slope_code/8))}
Vs3 s3 0 {vdd*(floor(slope_code/8)-2*floor(slope_code/16))}
Vs4 s4 0 {vdd*(floor(slope_code/16)-2*floor(slope_code/32))}
Vs5 s5 0 {vdd*(floor(slope_code/32)-2*floor(slope_code/64))}
