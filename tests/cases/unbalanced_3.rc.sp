* unbalanced_3: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 149.107143
R2 dout0_1 dout0_2 149.107143
R3 dout0_2 dout0_3 61.1791667
R4 dout0_3 dout0_4 49.8591667
R5 dout0_4 dout0_5 49.8591667
R6 dout0_5 dout0_6 49.8591667
R7 dout0_2 dout0_7 78.1607143
R8 dout0_7 dout0_8 73.6607143
R9 dout0_8 u1_a 13.8
R10 dout0_8 u2_a 13.8
R11 dout0_8 u3_a 13.8
R12 dout0_8 u4_a 13.8
R13 dout0_8 u5_a 13.8
R14 dout0_8 u6_a 13.8
R15 dout0_8 u7_a 13.8
R16 dout0_8 u8_a 13.8
R17 dout0_6 u9_a 20.62
C1 sram0_dout0_0_ 0 7.0760385e-15
C2 dout0_1 0 1.4152077e-14
C3 dout0_2 0 2.23628635e-14
C4 dout0_3 0 2.41477315e-14
C5 dout0_4 0 2.41477315e-14
C6 dout0_5 0 2.41477315e-14
C7 dout0_6 0 1.20738657e-14
C8 dout0_7 0 6.42591857e-15
C9 dout0_8 0 3.21295928e-15
