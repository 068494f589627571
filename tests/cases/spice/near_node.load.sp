* near_node receiver load
Cpin_b b 0 10f
