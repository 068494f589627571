* sky130 inverter deck
.subckt inv A Y VPWR VGND
.ends
