SOPHY brown-out trip in both modes
.include ../cells/sophy.spice
.include harness.sp

* the trip bench's ramp into two monitors, one in brown-out mode and one in window mode
Vvddio vddio_src 0 pwl(0 3.10 10u 2.99 350u 2.82 360u 2.75 370u 2.86 750u 3.05 760u 3.10)
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
Vov_en ov_en_src 0 {vdd}
xh vddio_src vdd_src vref_src en_src 0 bor_n ov_n harness
xw vddio_src vdd_src vref_src en_src ov_en_src window_bor_n window_ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.xdut.tap) v(xh.vddio) v(bor_n) v(xw.xdut.tap) v(window_bor_n)
tran 0.1u 760u 0 0.2u

* hand the waveforms to the measurement step
let tap = v(xh.xdut.tap)
let vddio = v(xh.vddio)
let bor_n = v(bor_n)
let window_tap = v(xw.xdut.tap)
let window_bor_n = v(window_bor_n)
wrdata window_trip.txt tap vddio bor_n window_tap window_bor_n
.endc
.end
