*SPEF "IEEE 1481-1998"
*DESIGN "two_node"
*DATE "fixed"
*VENDOR "Vemora"
*PROGRAM "hand written test input"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1
