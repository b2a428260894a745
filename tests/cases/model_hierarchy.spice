* test netlist for the flattening ahead of the meters: the tail and the output PMOS inside blocks, one
* of them two levels down, nets in upper case as in the schematic, a comment and a continuation line
.subckt pair VDD VSS IN TAIL OUT
xtail ns TAIL VSS VSS sg13_hv_nmos w=5u l=4u   ; tail
xin OUT IN ns VSS sg13_hv_nmos
+ w=2u l=1u
.ends pair
.subckt stage VDD VSS IN TAIL OUT
xpair VDD VSS IN TAIL mid pair
rload VDD mid 10k
.ends stage
.subckt driver VDD VSS GP VOUT
xmop VOUT GP VDD VDD sg13_hv_pmos w=12u l=0.5u
.ends driver
.subckt vcom_buffer VDD VSS VIN VFB VOUT IBIAS MODE
xstage VDD VSS VIN NTAIL OUT1 stage
xdiode NTAIL NTAIL VSS VSS sg13_hv_nmos w=4u l=4u
xdrive VDD VSS GP VOUT driver
.ends vcom_buffer
