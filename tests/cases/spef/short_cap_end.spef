*SPEF "IEEE 1481-1998"
*DESIGN "two_node"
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

*D_NET n 30
*CONN
*I drv:Z O
*I u1:A I *L 5
*RES
1 drv:Z n:1 1000
2 n:1 u1:A 2000
*CAP
1 n:1 10
2 u1:A
*END
