* vcom_input
.subckt vcom_input VDD VSS VIN VFB NTAIL PTAIL N1 N2 P1 P2

* NMOS pair
xmbn ns NTAIL VSS VSS sg13_hv_nmos w=20u l=4u ng=4       ; N = 5 x tail diode
xmn1 N1 VIN ns VSS sg13_hv_nmos w=20u l=1u ng=2          ; weak inversion at 0.25 uA
xmn2 N2 VFB ns VSS sg13_hv_nmos w=20u l=1u ng=2          ; matches xmn1

* PMOS pair
xmbp ps PTAIL VDD VDD sg13_hv_pmos w=40u l=4u ng=4       ; N = 5 x tail diode
xmp1 P1 VIN ps VDD sg13_hv_pmos w=40u l=1u ng=4          ; weak inversion at 0.25 uA
xmp2 P2 VFB ps VDD sg13_hv_pmos w=40u l=1u ng=4          ; matches xmp1
.ends vcom_input
