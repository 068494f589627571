* stiff_4: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 28.4238095
R2 dout0_1 dout0_2 28.4238095
R3 dout0_2 dout0_3 28.4238095
R4 dout0_3 dout0_4 28.4238095
R5 dout0_4 dout0_5 28.4238095
R6 dout0_5 dout0_6 28.4238095
R7 dout0_6 dout0_7 28.4238095
R8 sram0_dout0_0_ dout0_8 16.8385714
R9 dout0_8 dout0_9 8.92857143
R10 dout0_7 u1_a 17.21
R11 dout0_7 u2_a 17.21
R12 dout0_7 u3_a 17.21
R13 dout0_7 u4_a 17.21
R14 dout0_7 u5_a 17.21
R15 dout0_7 u6_a 17.21
R16 dout0_7 u7_a 17.21
R17 dout0_7 u8_a 17.21
R18 dout0_9 u9_a 9.3
R19 dout0_3 u10_a 17.21
C1 sram0_dout0_0_ 0 8.19701023e-15
C2 dout0_1 0 1.55465907e-14
C3 dout0_2 0 1.55465907e-14
C4 dout0_3 0 1.55465907e-14
C5 dout0_4 0 1.55465907e-14
C6 dout0_5 0 1.55465907e-14
C7 dout0_6 0 1.55465907e-14
C8 dout0_7 0 7.77329535e-15
C9 dout0_8 0 8.4742976e-16
C10 dout0_9 0 4.2371488e-16
