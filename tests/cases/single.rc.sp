* single: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ u1_a 375
C1 u1_a 0 3.55920499e-14
