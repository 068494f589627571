* line_met3: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 15.6666667
R2 dout0_1 dout0_2 15.6666667
R3 dout0_2 dout0_3 15.6666667
R4 dout0_3 dout0_4 15.6666667
R5 dout0_4 dout0_5 15.6666667
R6 dout0_5 dout0_6 15.6666667
R7 dout0_6 dout0_7 15.6666667
R8 dout0_7 dout0_8 15.6666667
R9 dout0_8 dout0_9 15.6666667
R10 dout0_9 dout0_10 15.6666667
R11 dout0_10 dout0_11 15.6666667
R12 dout0_11 dout0_12 15.6666667
R13 dout0_12 dout0_13 15.6666667
R14 dout0_13 dout0_14 15.6666667
R15 dout0_14 dout0_15 15.6666667
R16 dout0_15 dout0_16 15.6666667
R17 dout0_16 dout0_17 15.6666667
R18 dout0_17 dout0_18 15.6666667
R19 dout0_18 dout0_19 15.6666667
R20 dout0_19 u1_a 15.6666667
C1 sram0_dout0_0_ 0 4.2844935e-15
C2 dout0_1 0 8.568987e-15
C3 dout0_2 0 8.568987e-15
C4 dout0_3 0 8.568987e-15
C5 dout0_4 0 8.568987e-15
C6 dout0_5 0 8.568987e-15
C7 dout0_6 0 8.568987e-15
C8 dout0_7 0 8.568987e-15
C9 dout0_8 0 8.568987e-15
C10 dout0_9 0 8.568987e-15
C11 dout0_10 0 8.568987e-15
C12 dout0_11 0 8.568987e-15
C13 dout0_12 0 8.568987e-15
C14 dout0_13 0 8.568987e-15
C15 dout0_14 0 8.568987e-15
C16 dout0_15 0 8.568987e-15
C17 dout0_16 0 8.568987e-15
C18 dout0_17 0 8.568987e-15
C19 dout0_18 0 8.568987e-15
C20 dout0_19 0 8.568987e-15
C21 u1_a 0 4.2844935e-15
