* zero_cap
*|DRIVER drv
R1 drv a 1k
C1 a 0 0
