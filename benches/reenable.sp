SOPHY enable after short power-downs near the rising trip
.include ../cells/sophy.spice
.include harness.sp

* phase 0 finds the rising trip on a 1 mV/us pre-ramp with en high
* phases 1 and 2 hold VDDIO at 3.0 V and at the rising trip + 98 mV (20 mV at the tap),
* enable at 0.5 us and disable at 4.5 us, then enable again after 0.1, 0.5, 1 and 2 us low,
* 4 us high each time
.param phase=0 level=3.0
Vvddio vddio_src 0 pwl(
+ 0 {phase ? level : 3.10}
+ 20u {phase ? level : 2.82}
+ 25u {phase ? level : 2.82}
+ 30u {phase ? level : 2.93}
+ 130u {phase ? level : 3.03})
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 pwl(
+ 0 {phase ? 0 : vdd}
+ 0.5u {phase ? 0 : vdd} 0.505u {vdd}
+ 4.5u {vdd} 4.505u {phase ? 0 : vdd}
+ 4.6u {phase ? 0 : vdd} 4.605u {vdd}
+ 8.6u {vdd} 8.605u {phase ? 0 : vdd}
+ 9.1u {phase ? 0 : vdd} 9.105u {vdd}
+ 13.1u {vdd} 13.105u {phase ? 0 : vdd}
+ 14.1u {phase ? 0 : vdd} 14.105u {vdd}
+ 18.1u {vdd} 18.105u {phase ? 0 : vdd}
+ 20.1u {phase ? 0 : vdd} 20.105u {vdd})
* brown-out mode, ov_en low
xh vddio_src vdd_src vref_src en_src 0 bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.en) v(bor_n) v(xh.vdd) v(xh.vddio)

* find the rising trip, read 1 us before the flag's release
tran 0.1u 130u 0 0.5u
let half = v(xh.vdd)[0] / 2
let tfall = -1
let trise = -1
meas tran tfall when v(bor_n)=$&half fall=1
meas tran trise when v(bor_n)=$&half rise=1 td=25u
if tfall < 0
  echo "reenable: no falling flag edge on the pre-ramp"
  quit 1
end
if trise < 30u
  echo "reenable: no rising flag edge on the pre-ramp"
  quit 1
end
let tread = trise - 1e-6
meas tran found_rise find v(xh.vddio) at=$&tread
echo "rise_found_v = $&found_rise"
let above = found_rise + 0.098
set above_v = "$&above"

* enable cycles at 3.0 V
alterparam phase = 1
alterparam level = 3.0
reset
tran 10n 24.1u 0 10n
let en = v(xh.en)
let bor_n = v(bor_n)
wrdata reenable_3v0.txt en bor_n

* enable cycles 20 mV at the tap above the rising trip
alterparam level = $above_v
reset
tran 10n 24.1u 0 10n
let en = v(xh.en)
let bor_n = v(bor_n)
wrdata reenable_above.txt en bor_n
.endc
.end
