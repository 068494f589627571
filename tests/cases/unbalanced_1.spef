*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_1"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 dout0
*2 sram0
*3 u1
*4 u2
*5 u3
*6 u4
*7 u5
*8 u6
*9 u7
*10 u8
*11 u9
*12 u10
*13 u11
*14 u12
*15 u13
*16 u14
*17 u15
*18 u16
*19 u17

*D_NET *1 0.171155116

*CONN
*I *2:dout0[0] O
*I *3:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *4:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *5:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *6:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *7:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *8:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *9:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *10:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *11:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *12:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *13:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *14:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *15:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *16:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *17:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *18:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1
*I *19:A I *L 0.00164042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 *2:dout0[0] 0.00318681766
2 *1:1 0.00637363532
3 *1:2 0.0243995531
4 *1:3 0.0367784516
5 *1:4 0.0367784516
6 *1:5 0.0367784516
7 *1:6 0.0183892258
8 *1:7 0.00564701935
9 *1:8 0.00282350967

*RES
1 *2:dout0[0] *1:1 0.01316
2 *1:1 *1:2 0.01316
3 *1:2 *1:3 0.39882
4 *1:3 *1:4 0.3875
5 *1:4 *1:5 0.3875
6 *1:5 *1:6 0.3875
7 *1:2 *1:7 0.0715521429
8 *1:7 *1:8 0.0647321429
9 *1:8 *3:A 0.0138
10 *1:8 *4:A 0.0138
11 *1:8 *5:A 0.0138
12 *1:8 *6:A 0.0138
13 *1:8 *7:A 0.0138
14 *1:8 *8:A 0.0138
15 *1:8 *9:A 0.0138
16 *1:8 *10:A 0.0138
17 *1:8 *11:A 0.0138
18 *1:8 *12:A 0.0138
19 *1:8 *13:A 0.0138
20 *1:8 *14:A 0.0138
21 *1:8 *15:A 0.0138
22 *1:8 *16:A 0.0138
23 *1:8 *17:A 0.0138
24 *1:8 *18:A 0.0138
25 *1:6 *19:A 0.0093
*END
