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
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n
*2 drv
*3 u1

*D_NET *1 0.030
*CONN
*I *2:Z O
*I *3:A I *L 0.005
*CAP
1 *1:1 0.010
2 *3:A 0.020
*RES
1 *2:Z *1:1 1
2 *1:1 *3:A 2
*END
