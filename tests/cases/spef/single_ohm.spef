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
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 100
*CONN
*I drv:Z O
*I u1:A I
*CAP
1 u1:A 100
*RES
1 drv:Z u1:A 1000
*END
