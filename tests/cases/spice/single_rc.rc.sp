* single_rc: 1 kohm into 100 fF, one pole at RC = 100 ps
*|DRIVER drv
R1 drv out 1k
C1 out 0 60f
