* vcom_buffer
.subckt vcom_buffer VDD VSS VIN VFB VOUT IBIAS MODE
xbias VDD VSS IBIAS MODE VBP VBN FAST FAST_B vcom_bias
xadapt VDD VSS VIN VBP VBN NTAIL PTAIL vcom_adaptive_bias
xin VDD VSS VIN VFB NTAIL PTAIL N1 N2 P1 P2 vcom_input
xsum VDD VSS N1 N2 P1 P2 GP GN vcom_summing
xout VDD VSS GP GN VBP VBN FAST FAST_B VOUT vcom_output

* estimated wire loads
xwvbp VBP VSS cap_cmim w=2u l=2u                         ; 6 fF, bias net spans the block
xwvbn VBN VSS cap_cmim w=2u l=2u                         ; 6 fF, bias net spans the block
xwfast FAST VSS cap_cmim w=2u l=2u                       ; 6 fF, mode line to the output stage
xwfastb FAST_B VSS cap_cmim w=2u l=2u                    ; 6 fF, mode line to the output stage
xwnt NTAIL VSS cap_cmim w=1.5u l=1.5u                    ; 3 fF, adaptive bias to tail
xwpt PTAIL VSS cap_cmim w=1.5u l=1.5u                    ; 3 fF, adaptive bias to tail
xwn1 N1 VSS cap_cmim w=1.5u l=1.5u                       ; 3 fF, pair to summing
xwn2 N2 VSS cap_cmim w=1.5u l=1.5u                       ; 3 fF, pair to summing
xwp1 P1 VSS cap_cmim w=1.5u l=1.5u                       ; 3 fF, pair to summing
xwp2 P2 VSS cap_cmim w=1.5u l=1.5u                       ; 3 fF, pair to summing
xwgp GP VSS cap_cmim w=2u l=2u                           ; 6 fF, summing to MOP
xwgn GN VSS cap_cmim w=2u l=2u                           ; 6 fF, summing to MON
.ends vcom_buffer
