* unbalanced_1: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 13.16
R2 dout0_1 dout0_2 13.16
R3 dout0_2 dout0_3 398.82
R4 dout0_3 dout0_4 387.5
R5 dout0_4 dout0_5 387.5
R6 dout0_5 dout0_6 387.5
R7 dout0_2 dout0_7 71.5521429
R8 dout0_7 dout0_8 64.7321429
R9 dout0_8 u1_a 13.8
R10 dout0_8 u2_a 13.8
R11 dout0_8 u3_a 13.8
R12 dout0_8 u4_a 13.8
R13 dout0_8 u5_a 13.8
R14 dout0_8 u6_a 13.8
R15 dout0_8 u7_a 13.8
R16 dout0_8 u8_a 13.8
R17 dout0_8 u9_a 13.8
R18 dout0_8 u10_a 13.8
R19 dout0_8 u11_a 13.8
R20 dout0_8 u12_a 13.8
R21 dout0_8 u13_a 13.8
R22 dout0_8 u14_a 13.8
R23 dout0_8 u15_a 13.8
R24 dout0_8 u16_a 13.8
R25 dout0_6 u17_a 9.3
C1 sram0_dout0_0_ 0 3.18681766e-15
C2 dout0_1 0 6.37363532e-15
C3 dout0_2 0 2.43995531e-14
C4 dout0_3 0 3.67784516e-14
C5 dout0_4 0 3.67784516e-14
C6 dout0_5 0 3.67784516e-14
C7 dout0_6 0 1.83892258e-14
C8 dout0_7 0 5.64701935e-15
C9 dout0_8 0 2.82350967e-15
