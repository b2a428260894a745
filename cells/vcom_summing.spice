* vcom_summing
.subckt vcom_summing VDD VSS N1 N2 P1 P2 GP GN

* loads of the NMOS pair
xdn1 N1 N1 VDD VDD sg13_hv_pmos w=8u l=2u ng=5           ; 16 um2, pole near 10 MHz at 2.5 Iu
xdn2 N2 N2 VDD VDD sg13_hv_pmos w=8u l=2u ng=5           ; matches xdn1

* loads of the PMOS pair
xdp1 P1 P1 VSS VSS sg13_hv_nmos w=4u l=4u ng=5           ; 16 um2, low Vgs keeps the P pair in saturation at VIN 0.15 V
xdp2 P2 P2 VSS VSS sg13_hv_nmos w=4u l=4u ng=5           ; matches xdp1

* fold of the VIN-side PMOS current into FP
xfpm fpc P1 VSS VSS sg13_hv_nmos w=2.4u l=4u ng=3        ; 0.6 of xdp1, sets the 15 Iu budget
xfpc FP VCN fpc VSS sg13_hv_nmos w=2.4u l=1u             ; holds fpc at the P1 voltage
xfpd FP FP VDD VDD sg13_hv_pmos w=2.4u l=1u ng=3         ; 0.6 of xdn1, short: FP's pole stays 3x the crossover at a step's peak

* fold of the VIN-side NMOS current into FN
xfnm fnc N1 VDD VDD sg13_hv_pmos w=4.8u l=2u ng=3        ; 0.6 of xdn1
xfnc FN VCP fnc VDD sg13_hv_pmos w=4.8u l=1u             ; holds fnc at the N1 voltage
xfnd FN FN VSS VSS sg13_hv_nmos w=1.2u l=2u ng=3         ; 0.6 of xdp1, short as xfpd

* GP, sourced by In2 and Ip1, sunk by In1 and Ip2
* The gate-node mirrors and their diodes are at the area of the other mirrors here. Their poles sit on
* the loop's path, and at four times this area they pulled the margin at 100 pF under 60 deg; they carry
* under a fifth of the quiescent current's mismatch, which the bias chain's larger devices paid for.
xgpa GP N2 VDD VDD sg13_hv_pmos w=4.8u l=2u ng=3         ; 0.6 In2, drain near its diode
xgpb GP FP VDD VDD sg13_hv_pmos w=2.4u l=1u ng=3         ; 0.6 Ip1, 1:1 with xfpd
xgpc gpc FN VSS VSS sg13_hv_nmos w=1.2u l=2u ng=3        ; 0.6 In1, 1:1 with xfnd
xgpcc GP VCN gpc VSS sg13_hv_nmos w=2.4u l=1u            ; GP sits near VDD, cascoded
xgpd gpd P2 VSS VSS sg13_hv_nmos w=2.4u l=4u ng=3        ; 0.6 Ip2
xgpdc GP VCN gpd VSS sg13_hv_nmos w=2.4u l=1u            ; GP sits near VDD, cascoded

* GN, the same currents
xgna gna N2 VDD VDD sg13_hv_pmos w=4.8u l=2u ng=3        ; 0.6 In2
xgnac GN VCP gna VDD sg13_hv_pmos w=4.8u l=1u            ; GN sits near VSS, cascoded
xgnb gnb FP VDD VDD sg13_hv_pmos w=2.4u l=1u ng=3        ; 0.6 Ip1, 1:1 with xfpd
xgnbc GN VCP gnb VDD sg13_hv_pmos w=4.8u l=1u            ; GN sits near VSS, cascoded
xgnc GN FN VSS VSS sg13_hv_nmos w=1.2u l=2u ng=3         ; 0.6 In1, 1:1 with xfnd, drain near its diode
xgnd GN P2 VSS VSS sg13_hv_nmos w=2.4u l=4u ng=3         ; 0.6 Ip2, drain near its diode

* cascode bias from a tenth of both tails
* Both pairs feed it, so it never starves near a rail, and the adaptive tails keep the sum near 10 Iu.
xcf1 cf N1 VDD VDD sg13_hv_pmos w=0.8u l=2u              ; 1/10 of In1
xcf2 cf N2 VDD VDD sg13_hv_pmos w=0.8u l=2u              ; 1/10 of In2
xcfd cf cf VSS VSS sg13_hv_nmos w=0.8u l=4u              ; folds the NMOS tail share
xcs0 VCP cf VSS VSS sg13_hv_nmos w=0.8u l=4u             ; 1:1 with xcfd
xcs1 VCP P1 VSS VSS sg13_hv_nmos w=0.4u l=4u             ; 1/10 of Ip1
xcs2 VCP P2 VSS VSS sg13_hv_nmos w=0.4u l=4u             ; 1/10 of Ip2

* PMOS cascode stack, Iu
xcpb pb pb VDD VDD sg13_hv_pmos w=3.2u l=2u              ; density of xdn1 at 2.5 Iu
xcpt VCP VCP pb VDD sg13_hv_pmos w=3.2u l=1u             ; density of the PMOS cascodes at 1.5 Iu

* NMOS cascode stack, Iu
xcnf VCN pb VDD VDD sg13_hv_pmos w=3.2u l=2u             ; 1:1 copy of the PMOS stack current
xcnt VCN VCN nb VSS sg13_hv_nmos w=1.6u l=1u             ; density of the NMOS cascodes at 1.5 Iu
xcnb nb nb VSS VSS sg13_hv_nmos w=1.6u l=4u              ; density of xdp1 at 2.5 Iu
.ends vcom_summing
