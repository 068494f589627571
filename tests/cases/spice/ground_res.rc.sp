* ground_res: a resistor to ground
*|DRIVER drv
R1 drv a 1k
R2 a 0 10k
C1 a 0 10f
