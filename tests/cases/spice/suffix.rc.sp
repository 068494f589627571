* suffix: one value in each notation
*|DRIVER drv
R1 drv a 1k
C1 a 0 2.5f
R2 a b 1meg
C2 b 0 3e-15
C3 b 0 10fF
R3 b c 2.2KOhm
C4 c 0 1.5P
