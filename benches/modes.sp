SOPHY flags at mode changes
.include ../cells/sophy.spice
.include harness.sp

* copy a: enabled at 3.3 V, window mode on at 10 us and off at 20 us
* copy b: window mode at 3.3 V, en rises at 10 us
* copy c: window mode at 3.6 V, above the overvoltage trip, en rises at 10 us and ov_en falls at 20 us
Vinside inside_src 0 3.3
Vover over_src 0 3.6
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
Ven_late en_late_src 0 pwl(0 0 10u 0 10.005u {vdd})
Vov_en ov_en_src 0 {vdd}
Vov_pulse ov_pulse_src 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0)
Vov_drop ov_drop_src 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
xa inside_src vdd_src vref_src en_src ov_pulse_src bor_n_a ov_n_a harness
xb inside_src vdd_src vref_src en_late_src ov_en_src bor_n_b ov_n_b harness
xc over_src vdd_src vref_src en_late_src ov_drop_src bor_n_c ov_n_c harness

.control
set wr_vecnames
set wr_singlescale
save v(en_late_src) v(ov_pulse_src) v(ov_drop_src) v(bor_n_a) v(ov_n_a) v(bor_n_b) v(ov_n_b) v(ov_n_c)
tran 10n 30u 0 20n
let en_b = v(en_late_src)
let ov_en_a = v(ov_pulse_src)
let ov_en_c = v(ov_drop_src)
let bor_n_a = v(bor_n_a)
let ov_n_a = v(ov_n_a)
let bor_n_b = v(bor_n_b)
let ov_n_b = v(ov_n_b)
let ov_n_c = v(ov_n_c)
wrdata modes.txt en_b ov_en_a ov_en_c bor_n_a ov_n_a bor_n_b ov_n_b ov_n_c
.endc
.end
