* vcom_output
.subckt vcom_output VDD VSS GP GN VBP VBN FAST FAST_B HOLD HOLD_B VOUT DCHG

* MOP replica, 4 Iu
xrpf XP VBN VSS VSS sg13_hv_nmos w=16u l=4u ng=2         ; 4 units of VBN
xrpd XP XP VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2        ; one quarter of MOP

* RGP, one fifth of it in fast mode
xrgp1 GP gpm VSS rppd w=0.5u l=150u                      ; about 77 kohm
xrgp2 gpm XP VSS rppd w=0.5u l=350u                      ; about 179 kohm
xsgp gpm FAST_B XP VDD sg13_hv_pmos w=2u l=0.5u          ; shorts xrgp2 in fast mode, RG to one fifth

* MON replica, 4 Iu
xrnf XN VBP VDD VDD sg13_hv_pmos w=32u l=4u ng=4         ; 4 units of VBP
xrnd XN XN VSS VSS sg13_hv_nmos w=10u l=1u               ; one quarter of MON, long for DIBL

* RGN
xrgn1 GN gnm VSS rppd w=0.5u l=150u                      ; about 77 kohm
xrgn2 gnm XN VSS rppd w=0.5u l=350u                      ; about 179 kohm
xsgn gnm FAST XN VSS sg13_hv_nmos w=2u l=0.5u            ; shorts xrgn2 in fast mode, RG to one fifth

* gate clamps, MOP and MON off while HOLD
xcgp GP HOLD_B VDD VDD sg13_hv_pmos w=1u l=0.5u          ; tens of uA, far above the summing stage's full scale
xcgn GN HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u            ; as xcgp

* output devices
xmop VOUT GP VDD VDD sg13_hv_pmos w=96u l=0.5u ng=8      ; 0.4 mA at 0.45 V of extra drive
xmon VOUT GN VSS VSS sg13_hv_nmos w=40u l=1u ng=4        ; 0.34 mA at 0.45 V, 1 um against DIBL

* discharge switch, inside the output block's rings
xdis VSS VOUT DCHG vcom_discharge
.ends vcom_output
