* unbalanced_2: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 16.7633333
R2 dout0_1 dout0_2 16.7633333
R3 dout0_2 dout0_3 453.953929
R4 dout0_3 dout0_4 442.633929
R5 dout0_4 dout0_5 442.633929
R6 dout0_5 dout0_6 442.633929
R7 dout0_2 dout0_7 16.1783333
R8 dout0_7 dout0_8 12.7683333
R9 dout0_8 u1_a 17.21
R10 dout0_6 u2_a 9.3
R11 dout0_6 u3_a 9.3
R12 dout0_6 u4_a 9.3
R13 dout0_6 u5_a 9.3
R14 dout0_6 u6_a 9.3
R15 dout0_6 u7_a 9.3
R16 dout0_6 u8_a 9.3
R17 dout0_6 u9_a 9.3
R18 dout0_6 u10_a 9.3
R19 dout0_6 u11_a 9.3
R20 dout0_6 u12_a 9.3
R21 dout0_6 u13_a 9.3
R22 dout0_6 u14_a 9.3
R23 dout0_6 u15_a 9.3
R24 dout0_6 u16_a 9.3
R25 dout0_6 u17_a 9.3
C1 sram0_dout0_0_ 0 4.05939869e-15
C2 dout0_1 0 8.11879738e-15
C3 dout0_2 0 2.85569261e-14
C4 dout0_3 0 4.20113304e-14
C5 dout0_4 0 4.20113304e-14
C6 dout0_5 0 4.20113304e-14
C7 dout0_6 0 2.10056652e-14
C8 dout0_7 0 6.9837244e-15
C9 dout0_8 0 3.4918622e-15
