* near_node: 10 ohm to a (1 fF), 1 kohm on to b (990 fF), a node next to the driver with a tiny delay
*|DRIVER drv
R1 drv a 10
R2 a b 1k
C1 a 0 1f
C2 b 0 990f
