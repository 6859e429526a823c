SOPHY enable and disable at healthy, low and in-band VDDIO
.include ../cells/sophy.spice
.include harness.sp

* The two in-band levels lie between the falling and rising trips at every corner
* (2.874 to 2.925 V and at least 2.96 V), where the flag must stay asserted.
Vvddio_ok vddio_ok 0 {vddio}
Vvddio_low vddio_low 0 2.7
Vvddio_band_low vddio_band_low 0 2.91
Vvddio_band_high vddio_band_high 0 2.935
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 pwl(0 0 5u 0 5.005u {vdd} 8u {vdd} 8.005u 0)
* brown-out mode, ov_en low
xh vddio_ok vdd_src vref_src en_src 0 bor_n ov_n harness
xlow vddio_low vdd_src vref_src en_src 0 bor_n_low ov_n_low harness
xband_low vddio_band_low vdd_src vref_src en_src 0 bor_n_band_low ov_n_band_low harness
xband_high vddio_band_high vdd_src vref_src en_src 0 bor_n_band_high ov_n_band_high harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.en) v(bor_n) v(bor_n_low) v(bor_n_band_low) v(bor_n_band_high)
tran 10n 10u 0 10n
let en = v(xh.en)
let bor_n = v(bor_n)
let bor_n_low = v(bor_n_low)
let bor_n_band_low = v(bor_n_band_low)
let bor_n_band_high = v(bor_n_band_high)
wrdata enable.txt en bor_n bor_n_low bor_n_band_low bor_n_band_high
.endc
.end
