v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -140 0 -100 {lab=w_VDD}
N 0 120 0 160 {lab=w_VSS}
N -160 -40 -100 -40 {lab=w_VIN}
N -160 -20 -100 -20 {lab=w_VFB}
N 100 0 160 0 {lab=w_VOUT}
N -160 20 -100 20 {lab=w_IBIAS}
N -160 40 -100 40 {lab=w_MODE}
N -160 60 -100 60 {lab=w_EN}
N -160 80 -100 80 {lab=w_DIS}
C {vcom_buffer.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -140 1 0 {name=l1 sig_type=std_logic lab=w_VDD}
C {lab_pin.sym} 0 160 3 0 {name=l2 sig_type=std_logic lab=w_VSS}
C {lab_pin.sym} -160 -40 0 0 {name=l3 sig_type=std_logic lab=w_VIN}
C {lab_pin.sym} -160 -20 0 0 {name=l4 sig_type=std_logic lab=w_VFB}
C {lab_pin.sym} 160 0 0 1 {name=l5 sig_type=std_logic lab=w_VOUT}
C {lab_pin.sym} -160 20 0 0 {name=l6 sig_type=std_logic lab=w_IBIAS}
C {lab_pin.sym} -160 40 0 0 {name=l7 sig_type=std_logic lab=w_MODE}
C {lab_pin.sym} -160 60 0 0 {name=l8 sig_type=std_logic lab=w_EN}
C {lab_pin.sym} -160 80 0 0 {name=l9 sig_type=std_logic lab=w_DIS}
