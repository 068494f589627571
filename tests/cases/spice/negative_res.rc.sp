* negative_res
*|DRIVER drv
R1 drv a -1
C1 a 0 10f
