* short receiver load
Cpin_b b 0 1f
