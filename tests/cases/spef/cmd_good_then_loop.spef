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

*D_NET a 30
*CONN
*I drv:Z O *D sram_dout
*I u1:A I *L 5 *D sky130_fd_sc_hd__buf_1
*CAP
1 a:1 10
2 u1:A 20
*RES
1 drv:Z a:1 1000
2 a:1 u1:A 2000
*END

*D_NET b 30
*CONN
*I drv2:Z O *D sram_dout
*I u2:A I *L 5 *D sky130_fd_sc_hd__buf_1
*CAP
1 b:1 10
2 u2:A 20
*RES
1 drv2:Z b:1 1000
2 b:1 u2:A 2000
3 u2:A drv2:Z 500
*END
