* coupling_cap: a capacitor between two wire nodes
*|DRIVER drv
R1 drv a 1k
R2 drv b 1k
C1 a b 10f
