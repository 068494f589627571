* two_node receiver load
Cpin_u1_a u1_a 0 5f
