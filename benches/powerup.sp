SOPHY flag during VDDIO power-up
.include ../cells/sophy.spice
.include harness.sp

* core supply and enable up, VDDIO ramps 0 to 3.6 V in 5 us and in 200 us
Vvddio_fast vddio_fast 0 pwl(0 0 1u 0 6u 3.6)
Vvddio_slow vddio_slow 0 pwl(0 0 1u 0 201u 3.6)
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
* brown-out mode, ov_en low
xfast vddio_fast vdd_src vref_src en_src 0 bor_n_fast ov_n_fast harness
xslow vddio_slow vdd_src vref_src en_src 0 bor_n_slow ov_n_slow harness

.control
set wr_vecnames
set wr_singlescale
save v(xfast.vddio) v(xslow.vddio) v(bor_n_fast) v(bor_n_slow)
tran 0.1u 210u 0 0.2u
let vddio = v(xfast.vddio)
let bor_n = v(bor_n_fast)
wrdata powerup_fast.txt vddio bor_n
let vddio = v(xslow.vddio)
let bor_n = v(bor_n_slow)
wrdata powerup_slow.txt vddio bor_n
.endc
.end
