*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "not recorded"
*VENDOR "Vemora"
*PROGRAM "Vemora write_spef, macro view"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET dout0 0.0355920499

*CONN
*I sram0:dout0[0] O
*I u1:A I *L 0.00164042222

*CAP
1 u1:A 0.0355920499

*RES
1 sram0:dout0[0] u1:A 0.375
*END
