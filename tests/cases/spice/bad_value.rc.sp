* bad_value
*|DRIVER drv
R1 drv a 1k2
C1 a 0 10f
