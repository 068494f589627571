* floating: c and d hang on a resistor that reaches neither the driver nor a
*|DRIVER drv
R1 drv a 1k
C1 a 0 10f
R2 c d 1k
C2 d 0 10f
