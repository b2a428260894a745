* vcom_bias
.subckt vcom_bias VDD VSS IBIAS MODE EN VBP VBN FAST FAST_B HOLD HOLD_B DIS DCHG

* mode decode
xinv1p FAST_B MODE VDD VDD sg13_hv_pmos w=2u l=0.5u          ; static, small and short enough to switch in ns
xinv1n FAST_B MODE VSS VSS sg13_hv_nmos w=1u l=0.5u      ; half the PMOS width, static input
xinv2p FAST FAST_B VDD VDD sg13_hv_pmos w=2u l=0.5u      ; as xinv1p
xinv2n FAST FAST_B VSS VSS sg13_hv_nmos w=1u l=0.5u      ; as xinv1n

* Open MODE and EN pins must not float between states, so weak copies of the reference diode sink a few
* nA from each and select low-power and sleep.
xmpd MODE ref VSS VSS sg13_hv_nmos w=0.5u l=8u           ; 1/16 of an 8u/8u unit, about 6 nA
xepd EN ref VSS VSS sg13_hv_nmos w=0.5u l=8u             ; as xmpd

* Those pull-downs sink only pA once IBIAS stops, so EN and DIS also get keepers that need no IBIAS:
* each holds its pin low once it is low and lets go when the pin is driven high, so a driven pin
* draws nothing from its keeper.
xekp EN SLEEP VSS VSS sg13_hv_nmos w=0.5u l=20u          ; EN keeper, on while asleep; a few uA, far below any driver
xdin1p DIS_B DIS VDD VDD sg13_hv_pmos w=2u l=0.5u        ; as xinv1p
xdin1n DIS_B DIS VSS VSS sg13_hv_nmos w=1u l=0.5u        ; as xinv1n
xdkp DIS DIS_B VSS VSS sg13_hv_nmos w=0.5u l=20u         ; DIS keeper, a half-latch with xdin1p and xdin1n; as xekp

* DCHG = SLEEP and DIS, a NOR of SLEEP_B and DIS_B. Driven from SLEEP, so a DIS edge while awake never
* fights the output, and it falls the moment EN rises.
xdcp1 dcp SLEEP_B VDD VDD sg13_hv_pmos w=2u l=0.5u       ; series pair at the inverters' width, static
xdcp2 DCHG DIS_B dcp VDD sg13_hv_pmos w=2u l=0.5u        ; as xdcp1
xdcn1 DCHG SLEEP_B VSS VSS sg13_hv_nmos w=1u l=0.5u      ; as xinv1n
xdcn2 DCHG DIS_B VSS VSS sg13_hv_nmos w=1u l=0.5u        ; as xinv1n

* enable Schmitt trigger, SLEEP high while EN is low
* The input stack conducts while a slow EN edge sits between the thresholds, so it is long and narrow.
xstp1 stp EN VDD VDD sg13_hv_pmos w=0.5u l=4u            ; thresholds near 1.8 V and 1.45 V at tt
xstp2 SLEEP EN stp VDD sg13_hv_pmos w=0.5u l=4u          ; as xstp1
xstn2 SLEEP EN stn VSS sg13_hv_nmos w=0.5u l=12u         ; a third of the PMOS W/L, under 4 uA at the threshold
xstn1 stn EN VSS VSS sg13_hv_nmos w=0.5u l=12u           ; as xstn2
xstfp VSS SLEEP stp VDD sg13_hv_pmos w=0.5u l=10u        ; feedback, about 0.4 V of hysteresis
xstfn VDD SLEEP stn VSS sg13_hv_nmos w=0.5u l=40u        ; feedback, as xstfp
xslp SLEEP_B SLEEP VDD VDD sg13_hv_pmos w=2u l=0.5u      ; as xinv1p
xsln SLEEP_B SLEEP VSS VSS sg13_hv_nmos w=1u l=0.5u      ; as xinv1n

* reference, five units under a cascode diode
xmrc IBIAS IBIAS ref VSS sg13_hv_nmos w=20u l=4u ng=5    ; gate sets the low-power leg's drain at ref
xmref ref ref VSS VSS sg13_hv_nmos w=40u l=8u ng=5       ; 5 x 8u/8u at 0.5 uA, four times the area for Iq spread

* unit current legs, 1/5 always and 4/5 in fast mode
xleg1 leg1 ref VSS VSS sg13_hv_nmos w=8u l=8u            ; Iu = IBIAS/5 in low-power
xlc1 legs IBIAS leg1 VSS sg13_hv_nmos w=4u l=4u          ; one unit of xmrc, holds leg1 at the reference's voltage
xleg4 leg4 ref VSS VSS sg13_hv_nmos w=32u l=8u ng=4      ; adds 4/5 for Iu = IBIAS
xsw4 legs FAST leg4 VSS sg13_hv_nmos w=2u l=0.5u         ; fast-mode switch, below threshold at 0.4 uA, so it also cascodes leg4
xsleep VBP SLEEP_B legs VSS sg13_hv_nmos w=2u l=0.5u     ; opens both legs in sleep

* master diodes
xmbp VBP VBP VDD VDD sg13_hv_pmos w=16u l=8u ng=2        ; PMOS unit source, Iu
xfeed VBN VBP VDD VDD sg13_hv_pmos w=16u l=8u ng=2       ; copies Iu into the NMOS master
* The NMOS master is two 4 um units in series, not one 8u/8u device. Every copy of VBN is 4 um long,
* and an 8 um device needs about 11 mV less gate voltage at the same current, which left the copies
* 10 to 17% short and slowed the low-power falling edge by about a quarter.
xmbn VBN VBN mbn VSS sg13_hv_nmos w=8u l=4u             ; upper unit, NMOS unit sink, Iu
xmbn2 mbn VBN VSS VSS sg13_hv_nmos w=8u l=4u            ; lower unit, same area as an 8u/8u device

* bias clamps in sleep, so every mirror sees Vgs = 0
xcvp VBP SLEEP_B VDD VDD sg13_hv_pmos w=1u l=0.5u        ; only has to beat leakage
xcvn VBN SLEEP VSS VSS sg13_hv_nmos w=1u l=0.5u          ; as xcvp

* bias-ready detector
* VBN comes up after VBP, so DET falls only once the NMOS copy sinks more than the PMOS copy sources.
* Watching the MON replica instead deadlocks, because the clamped GN keeps it below threshold.
xdetp DET VBP VDD VDD sg13_hv_pmos w=4u l=4u             ; half of xmbp's W/L, Iu/2
xdetn DET VBN VSS VSS sg13_hv_nmos w=4u l=4u             ; xmbn's W/L, Iu
xdets DET SLEEP_B VDD VDD sg13_hv_pmos w=1u l=0.5u       ; presets DET high in sleep

* output gate clamps, HOLD while asleep or while the bias is not ready
xhp1 hn SLEEP VDD VDD sg13_hv_pmos w=2u l=0.5u           ; NOR of SLEEP and DET
xhp2 HOLD_B DET hn VDD sg13_hv_pmos w=2u l=0.5u          ; as xhp1
xhn1 HOLD_B SLEEP VSS VSS sg13_hv_nmos w=1u l=0.5u       ; as xinv1n
xhn2 HOLD_B DET VSS VSS sg13_hv_nmos w=1u l=0.5u         ; as xinv1n
xhip HOLD HOLD_B VDD VDD sg13_hv_pmos w=2u l=0.5u        ; as xinv1p
xhin HOLD HOLD_B VSS VSS sg13_hv_nmos w=1u l=0.5u        ; as xinv1n
.ends vcom_bias
