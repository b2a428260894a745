* test netlist for the model bench's meters: tails drawn in both orientations, a diode on the
* tail gate that must stay unmetered, and an output PMOS
.subckt vcom_buffer VDD VSS VIN VFB VOUT IBIAS MODE
X1 ns ntail VSS VSS sg13_hv_nmos w=5u l=4u
X2 VSS ntail ns VSS sg13_hv_nmos w=5u l=4u
X3 ntail ntail VSS VSS sg13_hv_nmos w=4u l=4u
X4 VOUT gp VDD VDD sg13_hv_pmos w=12u l=0.5u
X5 VDD gp VOUT VDD sg13_hv_pmos w=12u l=0.5u
Cw1 ns VSS 1f
.ends
