*SPEF "IEEE 1481-1998"
*DESIGN "line_met1"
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

*D_NET dout0 0.0169485952

*CONN
*I sram0:dout0[0] O
*I u1:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 sram0:dout0[0] 0.00042371488
2 dout0:1 0.00084742976
3 dout0:2 0.00084742976
4 dout0:3 0.00084742976
5 dout0:4 0.00084742976
6 dout0:5 0.00084742976
7 dout0:6 0.00084742976
8 dout0:7 0.00084742976
9 dout0:8 0.00084742976
10 dout0:9 0.00084742976
11 dout0:10 0.00084742976
12 dout0:11 0.00084742976
13 dout0:12 0.00084742976
14 dout0:13 0.00084742976
15 dout0:14 0.00084742976
16 dout0:15 0.00084742976
17 dout0:16 0.00084742976
18 dout0:17 0.00084742976
19 dout0:18 0.00084742976
20 dout0:19 0.00084742976
21 u1:A 0.00042371488

*RES
1 sram0:dout0[0] dout0:1 8.92857143
2 dout0:1 dout0:2 8.92857143
3 dout0:2 dout0:3 8.92857143
4 dout0:3 dout0:4 8.92857143
5 dout0:4 dout0:5 8.92857143
6 dout0:5 dout0:6 8.92857143
7 dout0:6 dout0:7 8.92857143
8 dout0:7 dout0:8 8.92857143
9 dout0:8 dout0:9 8.92857143
10 dout0:9 dout0:10 8.92857143
11 dout0:10 dout0:11 8.92857143
12 dout0:11 dout0:12 8.92857143
13 dout0:12 dout0:13 8.92857143
14 dout0:13 dout0:14 8.92857143
15 dout0:14 dout0:15 8.92857143
16 dout0:15 dout0:16 8.92857143
17 dout0:16 dout0:17 8.92857143
18 dout0:17 dout0:18 8.92857143
19 dout0:18 dout0:19 8.92857143
20 dout0:19 u1:A 8.92857143
*END
