*SPEF "IEEE 1481-1998"
*DESIGN "balanced_1"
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

*D_NET *1 207.49104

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

*CAP
1 *2:dout0[0] 15.3813317
2 *1:1 30.7626633
3 *1:2 39.7089506
4 *1:3 24.327619
5 *1:4 24.327619
6 *1:5 12.1638095
7 *1:6 24.327619
8 *1:7 24.327619
9 *1:8 12.1638095

*RES
1 *2:dout0[0] *1:1 0.0562433333
2 *1:1 *1:2 0.0562433333
3 *1:2 *1:3 0.282279048
4 *1:3 *1:4 0.278869048
5 *1:4 *1:5 0.278869048
6 *1:2 *1:6 0.282279048
7 *1:6 *1:7 0.278869048
8 *1:7 *1:8 0.278869048
9 *1:5 *3:A 0.0138
10 *1:5 *4:A 0.0138
11 *1:5 *5:A 0.0138
12 *1:5 *6:A 0.0138
13 *1:8 *7:A 0.0138
14 *1:8 *8:A 0.0138
15 *1:8 *9:A 0.0138
16 *1:8 *10:A 0.0138
*END
