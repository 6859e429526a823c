SOPHY falling trip and hysteresis
.include ../cells/sophy.spice
.include harness.sp

* slow 0.5 mV/us windows around both trips, fast elsewhere
Vvddio vddio_src 0 pwl(0 3.10 10u 2.99 350u 2.82 360u 2.75 370u 2.86 750u 3.05 760u 3.10)
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
* brown-out mode, ov_en low
xh vddio_src vdd_src vref_src en_src 0 bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.xdut.tap) v(xh.vddio) v(bor_n)
tran 0.1u 760u 0 0.2u

* hand the waveforms to the measurement step
let tap = v(xh.xdut.tap)
let vddio = v(xh.vddio)
let bor_n = v(bor_n)
wrdata trip.txt tap vddio bor_n
.endc
.end
