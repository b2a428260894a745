* VCOM buffer distortion, 10 kHz sine of 1.2 V about 1.65 V, fast mode
.include $ROOT/cells/vcom_buffer.spice
vdd vdd 0 {vdd}
vsrc src 0 sin(1.65 1.2 10k)
rsrc src vin 1k
vmsrc msrc 0 {vdd}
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
set fourgridsize=1000
save v(vout) v(vc)

* six periods, fourier takes the last one
tran 20n 600u 0 20n

* We judge the output pin, which the loop holds to VIN. The electrode RC only filters it, so v(vc) reads a little lower.
fourier 10k v(vout) v(vc)

* thd11 and thd12 are fourier's own THD in percent. Without them the echo errors, which voids the run.
let fast = thd11
let fast_vc = thd12
echo "fast_pct = $&fast"
echo "fast_vc_pct = $&fast_vc"
.endc
.end
