* balanced_2: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 67.5233333
R2 dout0_1 dout0_2 67.5233333
R3 dout0_2 dout0_3 57.8742857
R4 dout0_3 dout0_4 54.4642857
R5 dout0_4 dout0_5 54.4642857
R6 dout0_2 dout0_6 57.8742857
R7 dout0_6 dout0_7 54.4642857
R8 dout0_7 dout0_8 54.4642857
R9 dout0_2 dout0_9 57.8742857
R10 dout0_9 dout0_10 54.4642857
R11 dout0_10 dout0_11 54.4642857
R12 dout0_2 dout0_12 57.8742857
R13 dout0_12 dout0_13 54.4642857
R14 dout0_13 dout0_14 54.4642857
R15 dout0_5 u1_a 13.8
R16 dout0_5 u2_a 13.8
R17 dout0_5 u3_a 13.8
R18 dout0_5 u4_a 13.8
R19 dout0_8 u5_a 13.8
R20 dout0_8 u6_a 13.8
R21 dout0_8 u7_a 13.8
R22 dout0_8 u8_a 13.8
R23 dout0_11 u9_a 13.8
R24 dout0_11 u10_a 13.8
R25 dout0_11 u11_a 13.8
R26 dout0_11 u12_a 13.8
R27 dout0_14 u13_a 13.8
R28 dout0_14 u14_a 13.8
R29 dout0_14 u15_a 13.8
R30 dout0_14 u16_a 13.8
C1 sram0_dout0_0_ 0 1.8466167e-14
C2 dout0_1 0 3.6932334e-14
C3 dout0_2 0 2.79687375e-14
C4 dout0_3 0 4.75128524e-15
C5 dout0_4 0 4.75128524e-15
C6 dout0_5 0 2.37564262e-15
C7 dout0_6 0 4.75128524e-15
C8 dout0_7 0 4.75128524e-15
C9 dout0_8 0 2.37564262e-15
C10 dout0_9 0 4.75128524e-15
C11 dout0_10 0 4.75128524e-15
C12 dout0_11 0 2.37564262e-15
C13 dout0_12 0 4.75128524e-15
C14 dout0_13 0 4.75128524e-15
C15 dout0_14 0 2.37564262e-15
