*SPEF "IEEE 1481-1998"
*DESIGN "stiff_2"
*DATE "not recorded"
*VENDOR "Vemora"
*PROGRAM "make_cases.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET dout0 75.3625816

*CONN
*I sram0:dout0[0] O
*I u1:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u2:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u3:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u4:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u5:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u6:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u7:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u8:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u9:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u10:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u11:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u12:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u13:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u14:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u15:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u16:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u17:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I u18:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 sram0:dout0[0] 6.09427723
2 dout0:1 10.1970945
3 dout0:2 10.1970945
4 dout0:3 10.1970945
5 dout0:4 10.1970945
6 dout0:5 10.1970945
7 dout0:6 10.1970945
8 dout0:7 5.09854726
9 dout0:8 1.99145994
10 dout0:9 0.995729968

*RES
1 sram0:dout0[0] dout0:1 18.6433333
2 dout0:1 dout0:2 18.6433333
3 dout0:2 dout0:3 18.6433333
4 dout0:3 dout0:4 18.6433333
5 dout0:4 dout0:5 18.6433333
6 dout0:5 dout0:6 18.6433333
7 dout0:6 dout0:7 18.6433333
8 sram0:dout0[0] dout0:8 28.8921429
9 dout0:8 dout0:9 20.9821429
10 dout0:7 u1:A 17.21
11 dout0:9 u2:A 9.3
12 dout0:9 u3:A 9.3
13 dout0:9 u4:A 9.3
14 dout0:9 u5:A 9.3
15 dout0:9 u6:A 9.3
16 dout0:9 u7:A 9.3
17 dout0:9 u8:A 9.3
18 dout0:9 u9:A 9.3
19 dout0:9 u10:A 9.3
20 dout0:9 u11:A 9.3
21 dout0:9 u12:A 9.3
22 dout0:9 u13:A 9.3
23 dout0:9 u14:A 9.3
24 dout0:9 u15:A 9.3
25 dout0:9 u16:A 9.3
26 dout0:9 u17:A 9.3
27 dout0:3 u18:A 17.21
*END
