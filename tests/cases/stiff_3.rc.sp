* stiff_3: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 26.0514286
R2 dout0_1 dout0_2 26.0514286
R3 dout0_2 dout0_3 26.0514286
R4 dout0_3 dout0_4 26.0514286
R5 dout0_4 dout0_5 26.0514286
R6 dout0_5 dout0_6 26.0514286
R7 dout0_6 dout0_7 26.0514286
R8 sram0_dout0_0_ dout0_8 31.5707143
R9 dout0_8 dout0_9 23.6607143
R10 dout0_7 u1_a 17.21
R11 dout0_7 u2_a 17.21
R12 dout0_7 u3_a 17.21
R13 dout0_7 u4_a 17.21
R14 dout0_7 u5_a 17.21
R15 dout0_7 u6_a 17.21
R16 dout0_7 u7_a 17.21
R17 dout0_7 u8_a 17.21
R18 dout0_9 u9_a 9.3
R19 dout0_4 u10_a 17.21
C1 sram0_dout0_0_ 0 8.24734505e-15
C2 dout0_1 0 1.42490012e-14
C3 dout0_2 0 1.42490012e-14
C4 dout0_3 0 1.42490012e-14
C5 dout0_4 0 1.42490012e-14
C6 dout0_5 0 1.42490012e-14
C7 dout0_6 0 1.42490012e-14
C8 dout0_7 0 7.12450062e-15
C9 dout0_8 0 2.24568886e-15
C10 dout0_9 0 1.12284443e-15
