* vcom_discharge
* Asleep with DIS high, DCHG discharges the electrode to VSS through RDIS. RDIS sits on the pad side,
* so the pad touches only poly over field oxide and no new junction hangs on VOUT.
.subckt vcom_discharge VSS VOUT DCHG
xrdis VOUT dint VSS rppd w=0.5u l=86u                    ; about 44 kohm: 2.8 V to 10 mV in about 250 us, under 90 uA from 3.45 V
xsw1 dint DCHG dmid VSS sg13_hv_nmos w=2u l=0.5u         ; a few kohm on, small beside RDIS
xsw2 dmid DCHG VSS VSS sg13_hv_nmos w=2u l=0.5u          ; in series with xsw1, halves the off leakage at Vgs = 0
.ends vcom_discharge
