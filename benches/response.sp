SOPHY response to VDDIO steps
.include ../cells/sophy.spice
.include harness.sp

* phase 0 finds both trips on 1 mV/us pre-ramps
* phase 1 starts released, settles at fall + 10 mV and steps to fall - 98 mV in 10 ns,
* then settles at rise - 10 mV and steps to rise + 98 mV
.param phase=0 fall=2.9 rise=2.96
Vvddio vddio_src 0 pwl(
+ 0 3.10
+ 10u {phase ? 3.10 : 2.99}
+ {phase ? 20u : 180u} {phase ? fall + 0.010 : 2.82}
+ {phase ? 21u : 191u} {phase ? fall + 0.010 : 2.93}
+ {phase ? 21.01u : 271u} {phase ? fall - 0.098 : 3.01}
+ {phase ? 24u : 272u} {phase ? fall - 0.098 : 3.01}
+ {phase ? 26u : 273u} {phase ? rise - 0.010 : 3.01}
+ {phase ? 27u : 274u} {phase ? rise - 0.010 : 3.01}
+ {phase ? 27.01u : 275u} {phase ? rise + 0.098 : 3.01}
+ {phase ? 30u : 276u} {phase ? rise + 0.098 : 3.01})
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
* brown-out mode, ov_en low
xh vddio_src vdd_src vref_src en_src 0 bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.vddio) v(bor_n) v(xh.vdd)

* find both trips, read 1 us before each flag edge
tran 0.1u 272u 0 0.5u
let half = v(xh.vdd)[0] / 2
let tfall = -1
let trise = -1
meas tran tfall when v(bor_n)=$&half fall=1
meas tran trise when v(bor_n)=$&half rise=1
if tfall < 0
  echo "response: no falling flag edge on the pre-ramp"
  quit 1
end
if trise < tfall
  echo "response: no rising flag edge on the pre-ramp"
  quit 1
end
let tread = tfall - 1e-6
meas tran found_fall find v(xh.vddio) at=$&tread
let tread = trise - 1e-6
meas tran found_rise find v(xh.vddio) at=$&tread
echo "trip_found_v = $&found_fall"
echo "rise_found_v = $&found_rise"

* time both steps from the released state
alterparam phase = 1
alterparam fall = $&found_fall
alterparam rise = $&found_rise
reset
tran 1n 30u 0 10n
let vddio = v(xh.vddio)
let bor_n = v(bor_n)
wrdata response.txt vddio bor_n
.endc
.end
