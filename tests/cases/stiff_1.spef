*SPEF "IEEE 1481-1998"
*DESIGN "stiff_1"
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

*D_NET *1 80.6725128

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

*CAP
1 *2:dout0[0] 6.51895606
2 *1:1 10.9193377
3 *1:2 10.9193377
4 *1:3 10.9193377
5 *1:4 10.9193377
6 *1:5 10.9193377
7 *1:6 10.9193377
8 *1:7 5.45966886
9 *1:8 2.1185744
10 *1:9 1.0592872

*RES
1 *2:dout0[0] *1:1 19.9638095
2 *1:1 *1:2 19.9638095
3 *1:2 *1:3 19.9638095
4 *1:3 *1:4 19.9638095
5 *1:4 *1:5 19.9638095
6 *1:5 *1:6 19.9638095
7 *1:6 *1:7 19.9638095
8 *2:dout0[0] *1:8 30.2314286
9 *1:8 *1:9 22.3214286
10 *1:7 *3:A 17.21
11 *1:9 *4:A 9.3
12 *1:9 *5:A 9.3
13 *1:9 *6:A 9.3
14 *1:9 *7:A 9.3
15 *1:9 *8:A 9.3
16 *1:9 *9:A 9.3
17 *1:9 *10:A 9.3
18 *1:9 *11:A 9.3
19 *1:2 *12:A 17.21
*END
