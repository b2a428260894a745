* VCOM buffer, closed-loop supply to output on the electrode load, for the real-number model
.include header.spice
.include cells.spice
.param mode=0
vdd vdd 0 dc {vdd} ac 1
vsrc src 0 {vdd/2}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout)
foreach m 0 1
  alterparam mode=$m
  reset
  ac dec 10 10 20meg
  let h_real = real(v(vout))
  let h_imag = imag(v(vout))
  wrdata closed_{$m}.dat h_real h_imag
end
.endc
.end
