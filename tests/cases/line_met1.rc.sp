* line_met1: wire R and C of net dout0
*|DRIVER sram0_dout0_0_
R1 sram0_dout0_0_ dout0_1 8.92857143
R2 dout0_1 dout0_2 8.92857143
R3 dout0_2 dout0_3 8.92857143
R4 dout0_3 dout0_4 8.92857143
R5 dout0_4 dout0_5 8.92857143
R6 dout0_5 dout0_6 8.92857143
R7 dout0_6 dout0_7 8.92857143
R8 dout0_7 dout0_8 8.92857143
R9 dout0_8 dout0_9 8.92857143
R10 dout0_9 dout0_10 8.92857143
R11 dout0_10 dout0_11 8.92857143
R12 dout0_11 dout0_12 8.92857143
R13 dout0_12 dout0_13 8.92857143
R14 dout0_13 dout0_14 8.92857143
R15 dout0_14 dout0_15 8.92857143
R16 dout0_15 dout0_16 8.92857143
R17 dout0_16 dout0_17 8.92857143
R18 dout0_17 dout0_18 8.92857143
R19 dout0_18 dout0_19 8.92857143
R20 dout0_19 u1_a 8.92857143
C1 sram0_dout0_0_ 0 4.2371488e-16
C2 dout0_1 0 8.4742976e-16
C3 dout0_2 0 8.4742976e-16
C4 dout0_3 0 8.4742976e-16
C5 dout0_4 0 8.4742976e-16
C6 dout0_5 0 8.4742976e-16
C7 dout0_6 0 8.4742976e-16
C8 dout0_7 0 8.4742976e-16
C9 dout0_8 0 8.4742976e-16
C10 dout0_9 0 8.4742976e-16
C11 dout0_10 0 8.4742976e-16
C12 dout0_11 0 8.4742976e-16
C13 dout0_12 0 8.4742976e-16
C14 dout0_13 0 8.4742976e-16
C15 dout0_14 0 8.4742976e-16
C16 dout0_15 0 8.4742976e-16
C17 dout0_16 0 8.4742976e-16
C18 dout0_17 0 8.4742976e-16
C19 dout0_18 0 8.4742976e-16
C20 dout0_19 0 8.4742976e-16
C21 u1_a 0 4.2371488e-16
