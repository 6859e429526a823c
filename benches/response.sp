SOPHY response to a VDDIO step
.include ../cells/sophy.spice
.include harness.sp

* phase 0 finds the falling trip on a 1 mV/us pre-ramp
* phase 1 starts released, settles at trip + 10 mV, then steps to trip - 98 mV in 10 ns
.param phase=0 trip=2.9
Vvddio vddio_src 0 pwl(
+ 0 3.10
+ 10u {phase ? 3.10 : 2.99}
+ {phase ? 20u : 180u} {phase ? trip + 0.010 : 2.82}
+ {phase ? 21u : 181u} {phase ? trip + 0.010 : 2.82}
+ {phase ? 21.01u : 182u} {phase ? trip - 0.098 : 2.82}
+ {phase ? 23u : 183u} {phase ? trip - 0.098 : 2.82})
Vvdd vdd_src 0 {vdd}
Vvref vref_src 0 0.6
Ven en_src 0 {vdd}
xh vddio_src vdd_src vref_src en_src bor_n harness

.control
set wr_vecnames
set wr_singlescale
save v(xh.vddio) v(bor_n) v(xh.vdd)

* find the trip, read 1 us before the flag edge
tran 0.1u 181u 0 0.5u
let half = v(xh.vdd)[0] / 2
let tfall = -1
meas tran tfall when v(bor_n)=$&half fall=1
if tfall < 0
  echo "response: no flag edge on the pre-ramp"
  quit 1
end
let tread = tfall - 1e-6
meas tran found find v(xh.vddio) at=$&tread
echo "trip_found_v = $&found"

* time the step from the released state
alterparam phase = 1
alterparam trip = $&found
reset
tran 1n 23u 0 10n
let vddio = v(xh.vddio)
let bor_n = v(bor_n)
wrdata response.txt vddio bor_n
.endc
.end
