* two_node: the tree of two_node_ohm.spef, 1 kohm to n:1 (10 fF), 2 kohm on to u1:A (20 fF)
*|DRIVER drv_z
R1 drv_z n_1 1k
R2 n_1 u1_a 2k
C1 n_1 0 10f
C2 u1_a 0 20f
