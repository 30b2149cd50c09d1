.subckt fingers_schematic vdd vss a b
xn a g vss stage
.ends
