* one fault of each kind, five in all
.subckt bad_leaf VDD VSS A Y
xp Y A VDD VDD sg13_hv_pmos w=2u l=0.5u m=2
xlv Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
cwire Y VSS 10f
.ends bad_leaf
.subckt bad_top VDD VSS A Y
xa VDD VSS A Y bad_leaf m=4
.ends bad_top
vsupply VDD 0 3.3
