SOPHY chatter on a rippled VDDIO ramp
.include ../cells/sophy.spice
.include harness.sp

* 1 mV/us down through the falling trip and back above the rising trip
Vramp ramp 0 pwl(0 3.06 240u 2.82 480u 3.06)
Vripple_50k vddio_50k ramp sin(0 10m 50k)
Vripple_1m vddio_1m ramp sin(0 10m 1meg)
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
* brown-out mode, ov_en low
xslow vddio_50k vdd_src vref_src en_src 0 bor_n_50k ov_n_50k harness
xfast vddio_1m vdd_src vref_src en_src 0 bor_n_1m ov_n_1m harness

.control
set wr_vecnames
set wr_singlescale
save v(bor_n_50k) v(bor_n_1m)
tran 25n 480u 0 25n
let bor_n = v(bor_n_50k)
wrdata ripple_50k.txt bor_n
let bor_n = v(bor_n_1m)
wrdata ripple_1m.txt bor_n
.endc
.end
