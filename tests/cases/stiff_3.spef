*SPEF "IEEE 1481-1998"
*DESIGN "stiff_3"
*DATE "not recorded"
*VENDOR "Vemora"
*PROGRAM "make_cases.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET dout0 0.104234386

*CONN
*I sram0:dout0[0] O
*I u1:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u2:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u3:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u4:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u5:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u6:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u7:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u8:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u9:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u10:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 sram0:dout0[0] 0.00824734505
2 dout0:1 0.0142490012
3 dout0:2 0.0142490012
4 dout0:3 0.0142490012
5 dout0:4 0.0142490012
6 dout0:5 0.0142490012
7 dout0:6 0.0142490012
8 dout0:7 0.00712450062
9 dout0:8 0.00224568886
10 dout0:9 0.00112284443

*RES
1 sram0:dout0[0] dout0:1 26.0514286
2 dout0:1 dout0:2 26.0514286
3 dout0:2 dout0:3 26.0514286
4 dout0:3 dout0:4 26.0514286
5 dout0:4 dout0:5 26.0514286
6 dout0:5 dout0:6 26.0514286
7 dout0:6 dout0:7 26.0514286
8 sram0:dout0[0] dout0:8 31.5707143
9 dout0:8 dout0:9 23.6607143
10 dout0:7 u1:A 17.21
11 dout0:7 u2:A 17.21
12 dout0:7 u3:A 17.21
13 dout0:7 u4:A 17.21
14 dout0:7 u5:A 17.21
15 dout0:7 u6:A 17.21
16 dout0:7 u7:A 17.21
17 dout0:7 u8:A 17.21
18 dout0:9 u9:A 9.3
19 dout0:4 u10:A 17.21
*END
