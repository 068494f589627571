*SPEF "IEEE 1481-1998"
*DESIGN "stiff_4"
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
*4 u2
*5 u3
*6 u4
*7 u5
*8 u6
*9 u7
*10 u8
*11 u9
*12 u10

*D_NET *1 0.110520994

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

*CAP
1 *2:dout0[0] 0.00819701023
2 *1:1 0.0155465907
3 *1:2 0.0155465907
4 *1:3 0.0155465907
5 *1:4 0.0155465907
6 *1:5 0.0155465907
7 *1:6 0.0155465907
8 *1:7 0.00777329535
9 *1:8 0.00084742976
10 *1:9 0.00042371488

*RES
1 *2:dout0[0] *1:1 28.4238095
2 *1:1 *1:2 28.4238095
3 *1:2 *1:3 28.4238095
4 *1:3 *1:4 28.4238095
5 *1:4 *1:5 28.4238095
6 *1:5 *1:6 28.4238095
7 *1:6 *1:7 28.4238095
8 *2:dout0[0] *1:8 16.8385714
9 *1:8 *1:9 8.92857143
10 *1:7 *3:A 17.21
11 *1:7 *4:A 17.21
12 *1:7 *5:A 17.21
13 *1:7 *6:A 17.21
14 *1:7 *7:A 17.21
15 *1:7 *8:A 17.21
16 *1:7 *9:A 17.21
17 *1:7 *10:A 17.21
18 *1:9 *11:A 9.3
19 *1:3 *12:A 17.21
*END
