* two_drivers
*|DRIVER drv
*|DRIVER a
R1 drv a 1k
C1 a 0 10f
