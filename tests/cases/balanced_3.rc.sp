* balanced_3: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 53.9716667
R2 dout0_1 dout0_2 53.9716667
R3 dout0_2 dout0_3 220.969524
R4 dout0_3 dout0_4 217.559524
R5 dout0_4 dout0_5 217.559524
R6 dout0_2 dout0_6 220.969524
R7 dout0_6 dout0_7 217.559524
R8 dout0_7 dout0_8 217.559524
R9 dout0_5 dout0_9 51.4022222
R10 dout0_9 dout0_10 47.9922222
R11 dout0_10 dout0_11 47.9922222
R12 dout0_5 dout0_12 51.4022222
R13 dout0_12 dout0_13 47.9922222
R14 dout0_13 dout0_14 47.9922222
R15 dout0_8 dout0_15 51.4022222
R16 dout0_15 dout0_16 47.9922222
R17 dout0_16 dout0_17 47.9922222
R18 dout0_8 dout0_18 51.4022222
R19 dout0_18 dout0_19 47.9922222
R20 dout0_19 dout0_20 47.9922222
R21 dout0_11 u1_a 17.21
R22 dout0_11 u2_a 17.21
R23 dout0_11 u3_a 17.21
R24 dout0_11 u4_a 17.21
R25 dout0_14 u5_a 17.21
R26 dout0_14 u6_a 17.21
R27 dout0_14 u7_a 17.21
R28 dout0_14 u8_a 17.21
R29 dout0_17 u9_a 17.21
R30 dout0_17 u10_a 17.21
R31 dout0_17 u11_a 17.21
R32 dout0_17 u12_a 17.21
R33 dout0_20 u13_a 17.21
R34 dout0_20 u14_a 17.21
R35 dout0_20 u15_a 17.21
R36 dout0_20 u16_a 17.21
C1 sram0_dout0_0_ 0 1.47600801e-14
C2 dout0_1 0 2.95201602e-14
C3 dout0_2 0 3.37392578e-14
C4 dout0_3 0 1.89791777e-14
C5 dout0_4 0 1.89791777e-14
C6 dout0_5 0 3.57392523e-14
C7 dout0_6 0 1.89791777e-14
C8 dout0_7 0 1.89791777e-14
C9 dout0_8 0 3.57392523e-14
C10 dout0_9 0 2.62496635e-14
C11 dout0_10 0 2.62496635e-14
C12 dout0_11 0 1.31248318e-14
C13 dout0_12 0 2.62496635e-14
C14 dout0_13 0 2.62496635e-14
C15 dout0_14 0 1.31248318e-14
C16 dout0_15 0 2.62496635e-14
C17 dout0_16 0 2.62496635e-14
C18 dout0_17 0 1.31248318e-14
C19 dout0_18 0 2.62496635e-14
C20 dout0_19 0 2.62496635e-14
C21 dout0_20 0 1.31248318e-14
