SOPHY overvoltage response to VDDIO steps
.include ../cells/sophy.spice
.include harness.sp

* phase 0 finds both overvoltage trips on 1 mV/us pre-ramps
* phase 1 starts released, settles 11.5 mV below the rising trip and steps 114.8 mV above it
* in 10 ns (2 mV and 20 mV at the tap), then does the same below the falling trip
* This is the one bench that takes VDDIO above 3.6 V, to the rising trip plus 115 mV.
.param phase=0 fall=3.40 rise=3.48
Vvddio vddio_src 0 pwl(
+ 0 3.30
+ 10u {phase ? rise - 0.0115 : 3.38}
+ {phase ? 21u : 230u} {phase ? rise - 0.0115 : 3.60}
+ {phase ? 21.01u : 240u} {phase ? rise + 0.1148 : 3.52}
+ {phase ? 24u : 460u} {phase ? rise + 0.1148 : 3.30}
+ {phase ? 26u : 461u} {phase ? fall + 0.0115 : 3.30}
+ {phase ? 27u : 462u} {phase ? fall + 0.0115 : 3.30}
+ {phase ? 27.01u : 463u} {phase ? fall - 0.1148 : 3.30}
+ {phase ? 30u : 464u} {phase ? fall - 0.1148 : 3.30})
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
Vov_en ov_en_src 0 {vdd}
xh vddio_src vdd_src vref_src en_src ov_en_src bor_n ov_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.vddio) v(ov_n) v(xh.vdd)

* find both trips, read 1 us before each flag edge
tran 0.1u 462u 0 0.5u
let half = v(xh.vdd)[0] / 2
let tfall = -1
let trise = -1
meas tran tfall when v(ov_n)=$&half fall=1
meas tran trise when v(ov_n)=$&half rise=1
if tfall < 0
  echo "ov_response: no falling flag edge on the pre-ramp"
  quit 1
end
if trise < tfall
  echo "ov_response: no rising flag edge on the pre-ramp"
  quit 1
end
let tread = tfall - 1e-6
meas tran found_rise find v(xh.vddio) at=$&tread
let tread = trise - 1e-6
meas tran found_fall find v(xh.vddio) at=$&tread
echo "rise_found_v = $&found_rise"
echo "fall_found_v = $&found_fall"

* time both steps from the released state
alterparam phase = 1
alterparam fall = $&found_fall
alterparam rise = $&found_rise
reset
tran 1n 30u 0 10n
let vddio = v(xh.vddio)
let ov_n = v(ov_n)
wrdata ov_response.txt vddio ov_n
.endc
.end
