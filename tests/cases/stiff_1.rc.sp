* stiff_1: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 19.9638095
R2 dout0_1 dout0_2 19.9638095
R3 dout0_2 dout0_3 19.9638095
R4 dout0_3 dout0_4 19.9638095
R5 dout0_4 dout0_5 19.9638095
R6 dout0_5 dout0_6 19.9638095
R7 dout0_6 dout0_7 19.9638095
R8 sram0_dout0_0_ dout0_8 30.2314286
R9 dout0_8 dout0_9 22.3214286
R10 dout0_7 u1_a 17.21
R11 dout0_9 u2_a 9.3
R12 dout0_9 u3_a 9.3
R13 dout0_9 u4_a 9.3
R14 dout0_9 u5_a 9.3
R15 dout0_9 u6_a 9.3
R16 dout0_9 u7_a 9.3
R17 dout0_9 u8_a 9.3
R18 dout0_9 u9_a 9.3
R19 dout0_2 u10_a 17.21
C1 sram0_dout0_0_ 0 6.51895606e-15
C2 dout0_1 0 1.09193377e-14
C3 dout0_2 0 1.09193377e-14
C4 dout0_3 0 1.09193377e-14
C5 dout0_4 0 1.09193377e-14
C6 dout0_5 0 1.09193377e-14
C7 dout0_6 0 1.09193377e-14
C8 dout0_7 0 5.45966886e-15
C9 dout0_8 0 2.1185744e-15
C10 dout0_9 0 1.0592872e-15
