* single_rc receiver load
Cpin_out out 0 40f
