*SPEF "IEEE 1481-1998"
*DESIGN "line_met3"
*DATE "not recorded"
*VENDOR "Vemora"
*PROGRAM "make_cases.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 dout0
*2 sram0
*3 u1

*D_NET *1 0.17137974

*CONN
*I *2:dout0[0] O
*I *3:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 *2:dout0[0] 0.0042844935
2 *1:1 0.008568987
3 *1:2 0.008568987
4 *1:3 0.008568987
5 *1:4 0.008568987
6 *1:5 0.008568987
7 *1:6 0.008568987
8 *1:7 0.008568987
9 *1:8 0.008568987
10 *1:9 0.008568987
11 *1:10 0.008568987
12 *1:11 0.008568987
13 *1:12 0.008568987
14 *1:13 0.008568987
15 *1:14 0.008568987
16 *1:15 0.008568987
17 *1:16 0.008568987
18 *1:17 0.008568987
19 *1:18 0.008568987
20 *1:19 0.008568987
21 *3:A 0.0042844935

*RES
1 *2:dout0[0] *1:1 15.6666667
2 *1:1 *1:2 15.6666667
3 *1:2 *1:3 15.6666667
4 *1:3 *1:4 15.6666667
5 *1:4 *1:5 15.6666667
6 *1:5 *1:6 15.6666667
7 *1:6 *1:7 15.6666667
8 *1:7 *1:8 15.6666667
9 *1:8 *1:9 15.6666667
10 *1:9 *1:10 15.6666667
11 *1:10 *1:11 15.6666667
12 *1:11 *1:12 15.6666667
13 *1:12 *1:13 15.6666667
14 *1:13 *1:14 15.6666667
15 *1:14 *1:15 15.6666667
16 *1:15 *1:16 15.6666667
17 *1:16 *1:17 15.6666667
18 *1:17 *1:18 15.6666667
19 *1:18 *1:19 15.6666667
20 *1:19 *3:A 15.6666667
*END
