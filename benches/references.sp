SOPHY flag with the reference or the bias missing
.include ../cells/sophy.spice
.include harness.sp

* en rises at 5 us with VDDIO at 2.7 V, below the falling trip, or at a healthy 3.3 V
Vvddio_low vddio_low 0 2.7
Vvddio_ok vddio_ok 0 3.3
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Vvref_zero vref_zero 0 0
Vvref_half vref_half 0 0.3
Ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
* brown-out mode, ov_en low
xvref_zero vddio_low vdd_src vref_zero en_src 0 flag_vref_zero ov_flag_vref_zero harness
xvref_half vddio_low vdd_src vref_half en_src 0 flag_vref_half ov_flag_vref_half harness
xbias_low vddio_low vdd_src vref_src en_src 0 flag_bias_low ov_flag_bias_low harness ibias_ref=0
xbias_ok vddio_ok vdd_src vref_src en_src 0 flag_bias_ok ov_flag_bias_ok harness ibias_ref=0

.control
save v(flag_vref_zero) v(flag_vref_half) v(flag_bias_low) v(flag_bias_ok)
tran 10n 20u 0 20n

* read each flag 15 us after enable
meas tran vref_zero_flag_v find v(flag_vref_zero) at=20u
meas tran vref_half_flag_v find v(flag_vref_half) at=20u
meas tran no_bias_low_flag_v find v(flag_bias_low) at=20u
meas tran no_bias_ok_flag_v find v(flag_bias_ok) at=20u
.endc
.end
