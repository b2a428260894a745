* Stand-in for the pole budget deck: a one-pole loop and internal nodes with known RC poles
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k

* Crossover at 1 MHz in low-power mode and 3 MHz in fast mode, twice that with the step's peak current
* up held on VOUT and 1.5 times with the peak down.
g1 vss x vin vfb {(mode ? 3m : 1m) * (iforce > 0 ? 2 : (iforce < 0 ? 1.5 : 1))}
r1 x vss 1meg
c1 x vss 159.155p
gout vss vout x vss 10
rout vout vss 0.1

* Gate nodes at 4 and 5 MHz in low-power mode, 7.5 and 15 MHz in fast mode. GN reaches VOUT with a
* hundredth of its gain with the peak up, so it is off.
rgp gp vss 100k
cgp gp vss {1.59155p / (mode ? 7.5 : 4)}
ggp vss vout gp vss 100
rgn gn vss 100k
cgn gn vss {1.59155p / (mode ? 15 : 5)}
ggn vss vout gn vss {iforce > 0 ? 1 : 100}

* N1 at 10 MHz, off at 0.2 V, and P2 at 10 MHz falling below the sweep at VDD - 0.2 V
rn1 n1 vss 100k
cn1 n1 vss 0.159155p
gn1 vss vout n1 vss {vinput < 1 ? 0 : 100}
rn2 n2 vss 100k
cn2 n2 vss 0.159155p
gn2 vss vout n2 vss 100
rp1 p1 vss 100k
cp1 p1 vss 0.159155p
gp1 vss vout p1 vss 100
rp2 p2 vss {vinput > 3 ? 1e10 : 1k}
cp2 p2 vss 15.9155p
gp2 vss vout p2 vss 100

xout vss vout stand_output
xsum vss vout stand_summing
xin vss vout stand_input
.ends

* XP above the 1 GHz sweep. XN at 20 MHz, still on with a fifth of its gain with the peak down.
.subckt stand_output vss vout
rxp xp vss 1k
cxp xp vss 1f
gxp vss vout xp vss 100
rxn xn vss 100k
cxn xn vss {1.59155p / 20}
gxn vss vout xn vss {iforce < 0 ? 20 : 100}
.ends

* Folds at 8 MHz. Lowest cascode source FPC at 50 MHz in low-power mode, GNB at 60 MHz in fast mode.
.subckt stand_summing vss vout
rfp fp vss 100k
cfp fp vss {1.59155p / 8}
gfp vss vout fp vss 100
rfn fn vss 100k
cfn fn vss {1.59155p / 8}
gfn vss vout fn vss 100
rfpc fpc vss 100k
cfpc fpc vss {1.59155p / (mode ? 300 : 50)}
gfpc vss vout fpc vss 100
rfnc fnc vss 100k
cfnc fnc vss {1.59155p / 100}
gfnc vss vout fnc vss 100
rgpc gpc vss 100k
cgpc gpc vss {1.59155p / 120}
ggpc vss vout gpc vss 100
rgpd gpd vss 100k
cgpd gpd vss {1.59155p / 150}
ggpd vss vout gpd vss 100
rgna gna vss 100k
cgna gna vss {1.59155p / 200}
ggna vss vout gna vss 100
rgnb gnb vss 100k
cgnb gnb vss {1.59155p / (mode ? 60 : 250)}
ggnb vss vout gnb vss 100
.ends

* Pair sources, NS lower at 30 MHz in low-power mode, PS lower at 40 MHz in fast mode. Both reach VOUT
* with a gain of only 0.05, which is their gain at VDD/2 too, so they are on.
.subckt stand_input vss vout
rns ns vss 100k
cns ns vss {1.59155p / (mode ? 90 : 30)}
gns vss vout ns vss 0.5
rps ps vss 100k
cps ps vss {1.59155p / (mode ? 40 : 70)}
gps vss vout ps vss 0.5
.ends
