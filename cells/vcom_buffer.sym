v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* vcom_buffer and its blocks are in build/vcom_buffer.spice, written by make"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=in pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VFB dir=in pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=MODE dir=in pinnumber=7}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=in pinnumber=8}
B 5 -102.5 77.5 -97.5 82.5 {name=DIS dir=in pinnumber=9}
T {VDD} -11 -76 0 0 0.2 0.2 {}
T {VSS} -11 84 0 0 0.2 0.2 {}
T {VIN} -75 -46 0 0 0.2 0.2 {}
T {VFB} -75 -26 0 0 0.2 0.2 {}
T {VOUT} 75 -6 0 1 0.2 0.2 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
T {MODE} -75 34 0 0 0.2 0.2 {}
T {EN} -75 54 0 0 0.2 0.2 {}
T {DIS} -75 74 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
