* vcom_summing
.subckt vcom_summing VDD VSS N1 N2 P1 P2 GP GN

* loads of the NMOS pair
xdn1 N1 N1 VDD VDD sg13_hv_pmos w=8u l=2u                ; 16 um2, mirror pole above 5 MHz
xdn2 N2 N2 VDD VDD sg13_hv_pmos w=8u l=2u

* loads of the PMOS pair
xdp1 P1 P1 VSS VSS sg13_hv_nmos w=4u l=4u                ; 16 um2, low Vgs for P pair headroom
xdp2 P2 P2 VSS VSS sg13_hv_nmos w=4u l=4u

* fold of the VIN-side PMOS current into FP
xfpm fpc P1 VSS VSS sg13_hv_nmos w=4u l=4u
xfpc FP VCN fpc VSS sg13_hv_nmos w=4u l=1u               ; holds fpc at the P1 voltage
xfpd FP FP VDD VDD sg13_hv_pmos w=8u l=2u

* fold of the VIN-side NMOS current into FN
xfnm fnc N1 VDD VDD sg13_hv_pmos w=8u l=2u
xfnc FN VCP fnc VDD sg13_hv_pmos w=8u l=1u               ; holds fnc at the N1 voltage
xfnd FN FN VSS VSS sg13_hv_nmos w=4u l=4u

* GP, sourced by In2 and Ip1, sunk by In1 and Ip2
xgpa GP N2 VDD VDD sg13_hv_pmos w=8u l=2u
xgpb GP FP VDD VDD sg13_hv_pmos w=8u l=2u
xgpc gpc FN VSS VSS sg13_hv_nmos w=4u l=4u
xgpcc GP VCN gpc VSS sg13_hv_nmos w=4u l=1u              ; drain near VDD, cascoded
xgpd gpd P2 VSS VSS sg13_hv_nmos w=4u l=4u
xgpdc GP VCN gpd VSS sg13_hv_nmos w=4u l=1u

* GN, the same currents
xgna gna N2 VDD VDD sg13_hv_pmos w=8u l=2u
xgnac GN VCP gna VDD sg13_hv_pmos w=8u l=1u              ; drain near VSS, cascoded
xgnb gnb FP VDD VDD sg13_hv_pmos w=8u l=2u
xgnbc GN VCP gnb VDD sg13_hv_pmos w=8u l=1u
xgnc GN FN VSS VSS sg13_hv_nmos w=4u l=4u
xgnd GN P2 VSS VSS sg13_hv_nmos w=4u l=4u

* cascode bias from a tenth of both tails
* Both pairs feed it, so it never starves near a rail, and the adaptive tails keep the sum constant.
xcf1 cf N1 VDD VDD sg13_hv_pmos w=0.8u l=2u              ; 1/10 of In1
xcf2 cf N2 VDD VDD sg13_hv_pmos w=0.8u l=2u              ; 1/10 of In2
xcfd cf cf VSS VSS sg13_hv_nmos w=0.8u l=4u
xcs0 VCP cf VSS VSS sg13_hv_nmos w=0.8u l=4u
xcs1 VCP P1 VSS VSS sg13_hv_nmos w=0.4u l=4u             ; 1/10 of Ip1
xcs2 VCP P2 VSS VSS sg13_hv_nmos w=0.4u l=4u             ; 1/10 of Ip2

* PMOS cascode stack, Iu
xcpb pb pb VDD VDD sg13_hv_pmos w=3.2u l=2u              ; density of the N1 diode
xcpt VCP VCP pb VDD sg13_hv_pmos w=3.2u l=1u             ; density of the PMOS cascodes

* NMOS cascode stack, Iu
xcnf VCN pb VDD VDD sg13_hv_pmos w=3.2u l=2u
xcnt VCN VCN nb VSS sg13_hv_nmos w=1.6u l=1u             ; density of the NMOS cascodes
xcnb nb nb VSS VSS sg13_hv_nmos w=1.6u l=4u              ; density of the P1 diode
.ends vcom_summing
