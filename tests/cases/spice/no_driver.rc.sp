* no_driver: the *|DRIVER line is missing
R1 drv a 1k
C1 a 0 10f
