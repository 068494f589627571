* balanced_1: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 56.2433333
R2 dout0_1 dout0_2 56.2433333
R3 dout0_2 dout0_3 282.279048
R4 dout0_3 dout0_4 278.869048
R5 dout0_4 dout0_5 278.869048
R6 dout0_2 dout0_6 282.279048
R7 dout0_6 dout0_7 278.869048
R8 dout0_7 dout0_8 278.869048
R9 dout0_5 u1_a 13.8
R10 dout0_5 u2_a 13.8
R11 dout0_5 u3_a 13.8
R12 dout0_5 u4_a 13.8
R13 dout0_8 u5_a 13.8
R14 dout0_8 u6_a 13.8
R15 dout0_8 u7_a 13.8
R16 dout0_8 u8_a 13.8
C1 sram0_dout0_0_ 0 1.53813317e-14
C2 dout0_1 0 3.07626633e-14
C3 dout0_2 0 3.97089506e-14
C4 dout0_3 0 2.4327619e-14
C5 dout0_4 0 2.4327619e-14
C6 dout0_5 0 1.21638095e-14
C7 dout0_6 0 2.4327619e-14
C8 dout0_7 0 2.4327619e-14
C9 dout0_8 0 1.21638095e-14
