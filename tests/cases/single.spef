*SPEF "IEEE 1481-1998"
*DESIGN "single"
*DATE "not recorded"
*VENDOR "Vemora"
*PROGRAM "make_cases.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 dout0
*2 sram0
*3 u1

*D_NET *1 35.5920499

*CONN
*I *2:dout0[0] O
*I *3:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 *3:A 35.5920499

*RES
1 *2:dout0[0] *3:A 0.375
*END
