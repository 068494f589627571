* unbalanced_1: receiver pin loads, sky130_fd_sc_hd__buf_1 A 1.64042222 fF each, mean of rise 1.64053333 fF and fall 1.64031111 fF
Cpin_u1_a u1_a 0 1.64042222e-15
Cpin_u2_a u2_a 0 1.64042222e-15
Cpin_u3_a u3_a 0 1.64042222e-15
Cpin_u4_a u4_a 0 1.64042222e-15
Cpin_u5_a u5_a 0 1.64042222e-15
Cpin_u6_a u6_a 0 1.64042222e-15
Cpin_u7_a u7_a 0 1.64042222e-15
Cpin_u8_a u8_a 0 1.64042222e-15
Cpin_u9_a u9_a 0 1.64042222e-15
Cpin_u10_a u10_a 0 1.64042222e-15
Cpin_u11_a u11_a 0 1.64042222e-15
Cpin_u12_a u12_a 0 1.64042222e-15
Cpin_u13_a u13_a 0 1.64042222e-15
Cpin_u14_a u14_a 0 1.64042222e-15
Cpin_u15_a u15_a 0 1.64042222e-15
Cpin_u16_a u16_a 0 1.64042222e-15
Cpin_u17_a u17_a 0 1.64042222e-15
