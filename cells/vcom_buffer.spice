* vcom_buffer
.subckt vcom_buffer VDD VSS VIN VFB VOUT IBIAS MODE EN DIS
xbias VDD VSS IBIAS MODE EN VBP VBN FAST FAST_B HOLD HOLD_B DIS DCHG vcom_bias
xadapt VDD VSS VIN VBP VBN NTAIL PTAIL vcom_adaptive_bias
xin VDD VSS VIN VFB NTAIL PTAIL N1 N2 P1 P2 vcom_input
xsum VDD VSS N1 N2 P1 P2 GP GN vcom_summing
xout VDD VSS GP GN VBP VBN FAST FAST_B HOLD HOLD_B VOUT DCHG vcom_output
.ends vcom_buffer
