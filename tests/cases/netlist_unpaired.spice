* a subcircuit that never ends
.subckt open_leaf A Y
xr A Y A rppd w=0.5u l=10u
