* short: pad is tied to the driver by 0 ohm, b to a by 0 ohm behind 100 ohm, c behind 1 ohm
*|DRIVER drv
R0 drv pad 0
R1 pad a 100
R2 a b 0
R3 drv c 1
C1 pad 0 5f
C2 a 0 10f
C3 b 0 10f
C4 c 0 2f
