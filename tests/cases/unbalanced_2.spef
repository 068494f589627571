*SPEF "IEEE 1481-1998"
*DESIGN "unbalanced_2"
*DATE "not recorded"
*VENDOR "Vemora"
*PROGRAM "make_cases.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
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

*D_NET *1 198.250365

*CONN
*I *2:dout0[0] O
*I *3:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *4:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *5:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *6:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *7:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *8:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *9:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *10:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *11:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *12:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *13:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *14:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *15:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *16:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *17:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *18:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1
*I *19:A I *L 1.64042222 *D sky130_fd_sc_hd__buf_1

*CAP
1 *2:dout0[0] 4.05939869
2 *1:1 8.11879738
3 *1:2 28.5569261
4 *1:3 42.0113304
5 *1:4 42.0113304
6 *1:5 42.0113304
7 *1:6 21.0056652
8 *1:7 6.9837244
9 *1:8 3.4918622

*RES
1 *2:dout0[0] *1:1 16.7633333
2 *1:1 *1:2 16.7633333
3 *1:2 *1:3 453.953929
4 *1:3 *1:4 442.633929
5 *1:4 *1:5 442.633929
6 *1:5 *1:6 442.633929
7 *1:2 *1:7 16.1783333
8 *1:7 *1:8 12.7683333
9 *1:8 *3:A 17.21
10 *1:6 *4:A 9.3
11 *1:6 *5:A 9.3
12 *1:6 *6:A 9.3
13 *1:6 *7:A 9.3
14 *1:6 *8:A 9.3
15 *1:6 *9:A 9.3
16 *1:6 *10:A 9.3
17 *1:6 *11:A 9.3
18 *1:6 *12:A 9.3
19 *1:6 *13:A 9.3
20 *1:6 *14:A 9.3
21 *1:6 *15:A 9.3
22 *1:6 *16:A 9.3
23 *1:6 *17:A 9.3
24 *1:6 *18:A 9.3
25 *1:6 *19:A 9.3
*END
