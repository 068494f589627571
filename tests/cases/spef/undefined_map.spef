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

*NAME_MAP
*1 n

*D_NET *1 30
*CONN
*I drv:Z O
*I *4:A I
*CAP
1 *1:1 10
*RES
1 drv:Z *1:1 1000
2 *1:1 *4:A 2000
*END
