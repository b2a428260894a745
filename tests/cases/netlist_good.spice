* good cell
.subckt good_leaf VDD VSS A Y
xp Y A VDD VDD sg13_hv_pmos w=2u l=0.5u   ; comment
xn Y A VSS VSS sg13_hv_nmos
+ w=1u l=0.5u
xr A Y VSS rppd w=0.5u l=10u
xc Y VSS cap_cmim w=2u l=2u
.ends good_leaf
.subckt good_top VDD VSS A Y
xa VDD VSS A Y good_leaf
.ends good_top
