* loop: a, b and c form a ring
*|DRIVER drv
R1 drv a 1k
R2 a b 1k
R3 b c 1k
R4 c a 1k
C1 b 0 10f
C2 c 0 10f
