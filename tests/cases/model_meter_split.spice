* test netlist: two devices on the tail gate that end on different nets, which one meter cannot read
.subckt vcom_buffer VDD VSS VIN VFB VOUT IBIAS MODE
X1 ns ntail VSS VSS sg13_hv_nmos w=5u l=4u
X2 other ntail VSS VSS sg13_hv_nmos w=5u l=4u
.ends
