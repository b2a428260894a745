* VCOM buffer DC curves against VIN, tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/vcom_bias.spice
.include ../../cells/vcom_adaptive_bias.spice
.include ../../cells/vcom_input.spice
.include ../../cells/vcom_summing.spice
.include ../../cells/vcom_discharge.spice
.include ../../cells/vcom_output.spice
.include ../../cells/vcom_buffer.spice
.param mode=0
vdd vdd 0 3.3
vin vin 0 1.65
vmode mode 0 {mode*3.3}
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 3.3
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tail and output currents, each mode
let mode_value = 0
foreach name lp fast
  alterparam mode=$&mode_value
  reset
  save v(vin) @n.xdut.xin.xmbn.nsg13_hv_nmos[ids] @n.xdut.xin.xmbp.nsg13_hv_pmos[ids] @n.xdut.xout.xmop.nsg13_hv_pmos[ids] @n.xdut.xout.xmon.nsg13_hv_nmos[ids] i(vdd)
  dc vin 0 3.3 0.02
  let ntail = @n.xdut.xin.xmbn.nsg13_hv_nmos[ids] * 1e6
  let ptail = abs(@n.xdut.xin.xmbp.nsg13_hv_pmos[ids]) * 1e6
  let mop = abs(@n.xdut.xout.xmop.nsg13_hv_pmos[ids]) * 1e6
  let mon = @n.xdut.xout.xmon.nsg13_hv_nmos[ids] * 1e6
  let supply = -i(vdd) * 1e6
  wrdata curves_{$name}.dat ntail ptail mop mon supply
  let mode_value = mode_value + 1
end
.endc
.end
