*SPEF "IEEE 1481-1998"
*DESIGN "single_rc"
*DATE "fixed"
*VENDOR "Vemora"
*PROGRAM "hand written test input"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n 0.1
*CONN
*I drv:Z O
*I u1:A I
*CAP
1 u1:A 0.1
*RES
1 drv:Z u1:A 1
*END
