*SPEF "IEEE 1481-1998"
*DESIGN "number_places"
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

*D_NET n 31
*CONN
*I drv:Z O *C 1.5 2.5 *D sram_dout
*I u1:A I *C 10.0 2.5 *L 5 *S 0.1 0.2 *D sky130_fd_sc_hd__buf_1
*CAP
1 n:1 9:10:11
2 u1:A 20
3 u1:A other:4 1
*RES
1 drv:Z n:1 900:1000:1100
2 n:1 u1:A 2000
*END
