* VCOM buffer, DC and AC characterisation for the real-number model
.include header.spice
.include metered.spice
.param mode=0 vx_set=1.65 vin_set=1.65 ain=0
.csparam vtop={vdd-0.15}
.csparam vmid={vdd/2}
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k

* open loop: VFB and VOUT held by vx
vx vx 0 {vx_set}
vin vin 0 dc {vin_set} ac {ain}
xdut vdd 0 vin vx vx ibias mode en 0 vcom_buffer

* closed loop, no load current
vin2 vin2 0 {vin_set}
ib2 vdd ibias2 0.5u
rib2 vdd ibias2 10g
xloop vdd 0 vin2 out2 out2 ibias2 mode en 0 vcom_buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach m 0 1

* tails set by VIN, each pair held on by its own end of vx; rest point against VIN
  alterparam mode=$m
  alterparam vx_set=$&vtop
  reset
  dc vin 0.15 $&vtop 0.15
  wrdata tail_n_{$m}.dat i(v.xdut.vmeter_ntail)
  alterparam vx_set=0.15
  reset
  dc vin 0.15 $&vtop 0.15
  wrdata tail_p_{$m}.dat i(v.xdut.vmeter_ptail)
  dc vin2 0.15 $&vtop 0.15
  wrdata rest_{$m}.dat v(out2) i(v.xloop.vmeter_mop)

* output current against VOUT, VIN held at each step's end
  foreach v 0.2 $&vmid 2.8
    alterparam vin_set=$v
    reset
    dc vx 0.15 $&vtop 0.025
    wrdata sweep_{$m}_{$v}.dat i(vx) i(v.xdut.vmeter_ntail) i(v.xdut.vmeter_ptail)
  end

* output current against error, VOUT held at each step's end
  foreach v 0.2 $&vmid 2.8
    alterparam vx_set=$v
    alterparam vin_set=$v
    reset
    let low = $v - 0.3
    let high = $v + 0.3
    dc vin $&low $&high 0.005
    wrdata error_{$m}_{$v}.dat i(vx) i(v.xdut.vmeter_ntail) i(v.xdut.vmeter_ptail) i(v.xdut.vmeter_mop)
  end

* short-circuit transconductance from VIN, mid-range
  alterparam vx_set=$&vmid
  alterparam vin_set=$&vmid
  alterparam ain=1
  reset
  ac dec 10 1k 20meg
  let g_real = real(i(vx))
  let g_imag = imag(i(vx))
  wrdata gain_{$m}.dat g_real g_imag
  alterparam ain=0
end
.endc
.end
