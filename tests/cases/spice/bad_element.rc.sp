* bad_element: an inductor
*|DRIVER drv
R1 drv a 1k
L1 a b 1n
C1 b 0 10f
