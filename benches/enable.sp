SOPHY enable at a healthy and a low VDDIO
.include ../cells/sophy.spice
.include harness.sp

Vvddio_ok vddio_ok 0 {vddio}
Vvddio_low vddio_low 0 2.7
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
xh vddio_ok vdd_src vref_src en_src bor_n harness
xlow vddio_low vdd_src vref_src en_src bor_n_low harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.en) v(bor_n) v(bor_n_low)
tran 10n 10u 0 20n
let en = v(xh.en)
let bor_n = v(bor_n)
let bor_n_low = v(bor_n_low)
wrdata enable.txt en bor_n bor_n_low
.endc
.end
