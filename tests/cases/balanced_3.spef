*SPEF "IEEE 1481-1998"
*DESIGN "balanced_3"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET dout0 0.487911349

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
*I u11:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u12:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u13:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u14:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u15:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I u16:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 sram0:dout0[0] 0.0147600801
2 dout0:1 0.0295201602
3 dout0:2 0.0337392578
4 dout0:3 0.0189791777
5 dout0:4 0.0189791777
6 dout0:5 0.0357392523
7 dout0:6 0.0189791777
8 dout0:7 0.0189791777
9 dout0:8 0.0357392523
10 dout0:9 0.0262496635
11 dout0:10 0.0262496635
12 dout0:11 0.0131248318
13 dout0:12 0.0262496635
14 dout0:13 0.0262496635
15 dout0:14 0.0131248318
16 dout0:15 0.0262496635
17 dout0:16 0.0262496635
18 dout0:17 0.0131248318
19 dout0:18 0.0262496635
20 dout0:19 0.0262496635
21 dout0:20 0.0131248318

*RES
1 sram0:dout0[0] dout0:1 0.0539716667
2 dout0:1 dout0:2 0.0539716667
3 dout0:2 dout0:3 0.220969524
4 dout0:3 dout0:4 0.217559524
5 dout0:4 dout0:5 0.217559524
6 dout0:2 dout0:6 0.220969524
7 dout0:6 dout0:7 0.217559524
8 dout0:7 dout0:8 0.217559524
9 dout0:5 dout0:9 0.0514022222
10 dout0:9 dout0:10 0.0479922222
11 dout0:10 dout0:11 0.0479922222
12 dout0:5 dout0:12 0.0514022222
13 dout0:12 dout0:13 0.0479922222
14 dout0:13 dout0:14 0.0479922222
15 dout0:8 dout0:15 0.0514022222
16 dout0:15 dout0:16 0.0479922222
17 dout0:16 dout0:17 0.0479922222
18 dout0:8 dout0:18 0.0514022222
19 dout0:18 dout0:19 0.0479922222
20 dout0:19 dout0:20 0.0479922222
21 dout0:11 u1:A 0.01721
22 dout0:11 u2:A 0.01721
23 dout0:11 u3:A 0.01721
24 dout0:11 u4:A 0.01721
25 dout0:14 u5:A 0.01721
26 dout0:14 u6:A 0.01721
27 dout0:14 u7:A 0.01721
28 dout0:14 u8:A 0.01721
29 dout0:17 u9:A 0.01721
30 dout0:17 u10:A 0.01721
31 dout0:17 u11:A 0.01721
32 dout0:17 u12:A 0.01721
33 dout0:20 u13:A 0.01721
34 dout0:20 u14:A 0.01721
35 dout0:20 u15:A 0.01721
36 dout0:20 u16:A 0.01721
*END
