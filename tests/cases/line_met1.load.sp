* line_met1: receiver pin loads, sky130_fd_sc_hd__buf_1 A 1.64042222 fF each, mean of rise 1.64053333 fF and fall 1.64031111 fF
Cpin_u1_a u1_a 0 1.64042222e-15
