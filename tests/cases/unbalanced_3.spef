*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_3"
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

*D_NET dout0 137.746917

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

*CAP
1 sram0:dout0[0] 7.0760385
2 dout0:1 14.152077
3 dout0:2 22.3628635
4 dout0:3 24.1477315
5 dout0:4 24.1477315
6 dout0:5 24.1477315
7 dout0:6 12.0738657
8 dout0:7 6.42591856
9 dout0:8 3.21295928

*RES
1 sram0:dout0[0] dout0:1 149.107143
2 dout0:1 dout0:2 149.107143
3 dout0:2 dout0:3 61.1791667
4 dout0:3 dout0:4 49.8591667
5 dout0:4 dout0:5 49.8591667
6 dout0:5 dout0:6 49.8591667
7 dout0:2 dout0:7 78.1607143
8 dout0:7 dout0:8 73.6607143
9 dout0:8 u1:A 13.8
10 dout0:8 u2:A 13.8
11 dout0:8 u3:A 13.8
12 dout0:8 u4:A 13.8
13 dout0:8 u5:A 13.8
14 dout0:8 u6:A 13.8
15 dout0:8 u7:A 13.8
16 dout0:8 u8:A 13.8
17 dout0:6 u9:A 20.62
*END
