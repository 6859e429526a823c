SOPHY divider tap error after a VDDIO step
.include ../cells/sophy_divider.spice
.include ../cells/sophy_comparator.spice

* VDDIO from 3.0 V, down 98 mV at 1 us with a 10 ns edge, through the pin's 10 Ohm
Vio io_src 0 PWL(0 3.0 1u 3.0 1.01u 2.902)
Rio io_src vddio 10

* Switch on and clamp off, both from bench sources through 1 kOhm
Vtop_off top_off_src 0 0
Rtop_off top_off_src top_off 1k
Venb enb_src 0 0
Renb enb_src enb 1k

* Load the tap with the drawn comparator core, referenced to 0.6 V
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref 0 0.6
Rref vref inn 10k
Ibias vdd nbias 1u
XMbias nbias nbias 0 0 sg13_lv_nmos w=4u l=4u

xdiv vddio tap top_off enb 0 sophy_divider
xcmp tap inn nbias en outa outb vdd 0 sophy_comparator

.save v(vddio) v(tap)

.control
set num_threads=1

* Settle from the operating point, then step
echo "divider_step: 98 mV VDDIO step at 1 us"
tran 1n 3.2u 0 2n
let tend = time[length(time) - 1]
if tend < 3.19u
  echo "divider_step: run stopped early, no figures"
  quit 1
end

* Measure the settled ratio and the step
meas tran io_before find v(vddio) at=0.99u
meas tran tap_before find v(tap) at=0.99u
meas tran io_after find v(vddio) at=3.1u
let tap_ratio = tap_before / io_before
let step_mv = (io_before - io_after) * 1e3
echo "tap_ratio = $&tap_ratio"
echo "step_mv = $&step_mv"

* Find the largest distance from 9/44 of the pin, 100 ns to 2 us after the step
let tap_error = abs(v(tap) - 9 / 44 * v(vddio))
let worst = -1
meas tran worst max tap_error from=1.1u to=3.0u
if worst > 0
  let tap_error_mv = worst * 1e3
  echo "tap_error_mv = $&tap_error_mv"
else
  echo "divider_step: no tap error measured"
end
meas tran at_100ns find tap_error at=1.1u
meas tran at_1us find tap_error at=2u
let error_100ns_mv = at_100ns * 1e3
let error_1us_mv = at_1us * 1e3
echo "error_100ns_mv = $&error_100ns_mv"
echo "error_1us_mv = $&error_1us_mv"
.endc
.end
