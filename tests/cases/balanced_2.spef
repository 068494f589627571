*SPEF "IEEE 1481-1998"
*DESIGN "balanced_2"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET dout0 130.880091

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

*CAP
1 sram0:dout0[0] 18.466167
2 dout0:1 36.932334
3 dout0:2 27.9687375
4 dout0:3 4.75128524
5 dout0:4 4.75128524
6 dout0:5 2.37564262
7 dout0:6 4.75128524
8 dout0:7 4.75128524
9 dout0:8 2.37564262
10 dout0:9 4.75128524
11 dout0:10 4.75128524
12 dout0:11 2.37564262
13 dout0:12 4.75128524
14 dout0:13 4.75128524
15 dout0:14 2.37564262

*RES
1 sram0:dout0[0] dout0:1 0.0675233333
2 dout0:1 dout0:2 0.0675233333
3 dout0:2 dout0:3 0.0578742857
4 dout0:3 dout0:4 0.0544642857
5 dout0:4 dout0:5 0.0544642857
6 dout0:2 dout0:6 0.0578742857
7 dout0:6 dout0:7 0.0544642857
8 dout0:7 dout0:8 0.0544642857
9 dout0:2 dout0:9 0.0578742857
10 dout0:9 dout0:10 0.0544642857
11 dout0:10 dout0:11 0.0544642857
12 dout0:2 dout0:12 0.0578742857
13 dout0:12 dout0:13 0.0544642857
14 dout0:13 dout0:14 0.0544642857
15 dout0:5 u1:A 0.0138
16 dout0:5 u2:A 0.0138
17 dout0:5 u3:A 0.0138
18 dout0:5 u4:A 0.0138
19 dout0:8 u5:A 0.0138
20 dout0:8 u6:A 0.0138
21 dout0:8 u7:A 0.0138
22 dout0:8 u8:A 0.0138
23 dout0:11 u9:A 0.0138
24 dout0:11 u10:A 0.0138
25 dout0:11 u11:A 0.0138
26 dout0:11 u12:A 0.0138
27 dout0:14 u13:A 0.0138
28 dout0:14 u14:A 0.0138
29 dout0:14 u15:A 0.0138
30 dout0:14 u16:A 0.0138
*END
