SOPHY overvoltage rising trip and hysteresis
.include ../cells/sophy.spice
.include harness.sp

* 1 mV/us up through the rising trip and back down through the falling one, never above 3.6 V
Vvddio vddio_src 0 pwl(0 3.30 10u 3.40 190u 3.58 200u 3.50 400u 3.30)
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
Vov_en ov_en_src 0 {vdd}
xh vddio_src vdd_src vref_src en_src ov_en_src bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.xdut.ov_tap) v(xh.vddio) v(ov_n)
tran 0.1u 400u 0 0.2u

* hand the waveforms to the measurement step
let ov_tap = v(xh.xdut.ov_tap)
let vddio = v(xh.vddio)
let ov_n = v(ov_n)
wrdata ov_trip.txt ov_tap vddio ov_n
.endc
.end
