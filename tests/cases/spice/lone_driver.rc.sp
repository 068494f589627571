* lone_driver: the driver is on no element
*|DRIVER pin
R1 drv a 1k
C1 a 0 10f
