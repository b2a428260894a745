* vcom_bias
.subckt vcom_bias VDD VSS IBIAS MODE VBP VBN FAST FAST_B

* mode decode
xinv1p FAST_B MODE VDD VDD sg13_hv_pmos w=2u l=0.5u          ; static, small and short enough to switch in ns
xinv1n FAST_B MODE VSS VSS sg13_hv_nmos w=1u l=0.5u      ; half the PMOS width, static input
xinv2p FAST FAST_B VDD VDD sg13_hv_pmos w=2u l=0.5u      ; as xinv1p
xinv2n FAST FAST_B VSS VSS sg13_hv_nmos w=1u l=0.5u      ; as xinv1n

* An open MODE pin must not leave the inverter between modes, so a weak copy of the reference diode
* sinks a few nA from it and selects low-power.
xmpd MODE IBIAS VSS VSS sg13_hv_nmos w=0.5u l=8u         ; 1/16 of a 4u/4u unit, about 6 nA

* reference diode, five units
xmref IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=4u ng=5   ; 5 x 4u/4u at 0.5 uA

* unit current legs, 1/5 always and 4/5 in fast mode
xleg1 VBP IBIAS VSS VSS sg13_hv_nmos w=4u l=4u           ; Iu = IBIAS/5 in low-power
xleg4 leg4 IBIAS VSS VSS sg13_hv_nmos w=16u l=4u ng=4    ; adds 4/5 for Iu = IBIAS
xsw4 VBP FAST leg4 VSS sg13_hv_nmos w=2u l=0.5u           ; drain switch, well below 1 kohm on

* master diodes
xmbp VBP VBP VDD VDD sg13_hv_pmos w=8u l=4u              ; PMOS unit source, Iu
xfeed VBN VBP VDD VDD sg13_hv_pmos w=8u l=4u             ; copies Iu into the NMOS master
xmbn VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u              ; NMOS unit sink, Iu
.ends vcom_bias
