* stiff_2: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 18.6433333
R2 dout0_1 dout0_2 18.6433333
R3 dout0_2 dout0_3 18.6433333
R4 dout0_3 dout0_4 18.6433333
R5 dout0_4 dout0_5 18.6433333
R6 dout0_5 dout0_6 18.6433333
R7 dout0_6 dout0_7 18.6433333
R8 sram0_dout0_0_ dout0_8 28.8921429
R9 dout0_8 dout0_9 20.9821429
R10 dout0_7 u1_a 17.21
R11 dout0_9 u2_a 9.3
R12 dout0_9 u3_a 9.3
R13 dout0_9 u4_a 9.3
R14 dout0_9 u5_a 9.3
R15 dout0_9 u6_a 9.3
R16 dout0_9 u7_a 9.3
R17 dout0_9 u8_a 9.3
R18 dout0_9 u9_a 9.3
R19 dout0_9 u10_a 9.3
R20 dout0_9 u11_a 9.3
R21 dout0_9 u12_a 9.3
R22 dout0_9 u13_a 9.3
R23 dout0_9 u14_a 9.3
R24 dout0_9 u15_a 9.3
R25 dout0_9 u16_a 9.3
R26 dout0_9 u17_a 9.3
R27 dout0_3 u18_a 17.21
C1 sram0_dout0_0_ 0 6.09427723e-15
C2 dout0_1 0 1.01970945e-14
C3 dout0_2 0 1.01970945e-14
C4 dout0_3 0 1.01970945e-14
C5 dout0_4 0 1.01970945e-14
C6 dout0_5 0 1.01970945e-14
C7 dout0_6 0 1.01970945e-14
C8 dout0_7 0 5.09854726e-15
C9 dout0_8 0 1.99145994e-15
C10 dout0_9 0 9.95729968e-16
