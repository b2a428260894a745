* vcom_adaptive_bias
.subckt vcom_adaptive_bias VDD VSS VIN VBP VBN NTAIL PTAIL

* P sense path
xpst psrc VBP VDD VDD sg13_hv_pmos w=8u l=4u             ; fixed Iu, never from PTAIL
xpse psen VIN psrc VDD sg13_hv_pmos w=16u l=1u ng=2      ; 2 x 40u / N, same density as the P pair
xpsd psen psen VSS VSS sg13_hv_nmos w=4u l=4u ng=2       ; takes the sense current, Iu

* NMOS tail subtraction, 2 Iu - Ipsen
xnsub2 NTAIL VBP VDD VDD sg13_hv_pmos w=16u l=4u ng=2    ; 2 Iu
xnsubm NTAIL psen VSS VSS sg13_hv_nmos w=4u l=4u ng=2    ; copy of the P sense current
xntd NTAIL NTAIL VSS VSS sg13_hv_nmos w=4u l=4u          ; tail diode, MBN is N of these

* N sense path
xnst nsrc VBN VSS VSS sg13_hv_nmos w=4u l=4u             ; fixed Iu, never from NTAIL
xnse nsen VIN nsrc VSS sg13_hv_nmos w=8u l=1u            ; 2 x 20u / N, same density as the N pair
xnsd nsen nsen VDD VDD sg13_hv_pmos w=8u l=4u ng=2       ; takes the sense current, Iu

* PMOS tail subtraction, 2 Iu - Insen
xpsub2 PTAIL VBN VSS VSS sg13_hv_nmos w=8u l=4u          ; 2 Iu
xpsubm PTAIL nsen VDD VDD sg13_hv_pmos w=8u l=4u ng=2    ; copy of the N sense current
xptd PTAIL PTAIL VDD VDD sg13_hv_pmos w=8u l=4u          ; tail diode, MBP is N of these
.ends vcom_adaptive_bias
