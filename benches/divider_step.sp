SOPHY divider tap errors after a VDDIO step, and the kick of each core
.include ../cells/sophy_divider.spice
.include ../cells/sophy_comparator.spice

* VDDIO from 3.0 V, down 98 mV at 1 us with a 10 ns edge, through the pin's 10 Ohm
* From 3.2 us it ramps down to 2.8 V and up to 3.6 V at 0.1 V/us, so that each core flips
* once on the way up (the brown-out core near 2.97 V, the overvoltage core near 3.48 V).
Vio io_src 0 PWL(0 3.0 1u 3.0 1.01u 2.902 3.2u 2.902 4.2u 2.8 12.2u 3.6 12.6u 3.6)
Rio io_src vddio 10

* Switch on and clamp off, both from bench sources through 1 kOhm
Vtop_off top_off_src 0 0
Rtop_off top_off_src top_off 1k
Venb enb_src 0 0
Renb enb_src enb 1k

* Load both taps with the drawn comparator core, both referenced to 0.6 V
* The overvoltage core has its inputs exchanged, as in the window monitor.
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref 0 0.6
Rref vref ref 10k
Ibias vdd nbias 1u
XMbias nbias nbias 0 0 sg13_lv_nmos w=4u l=4u

xdiv vddio tap ov_tap top_off enb 0 sophy_divider
xcmp tap ref nbias en outa outb vdd 0 sophy_comparator
xcmp_ov ref ov_tap nbias en ov_outa ov_outb vdd 0 sophy_comparator

.save v(vddio) v(tap) v(ov_tap) v(outa) v(outb) v(ov_outa) v(ov_outb)

.control
set num_threads=1

* Settle from the operating point, step, then ramp
echo "divider_step: 98 mV VDDIO step at 1 us, ramp through both trips from 3.2 us"
tran 1n 12.6u 0 2n
let tend = time[length(time) - 1]
if tend < 12.59u
  echo "divider_step: run stopped early, no figures"
  quit 1
end

* Measure the settled ratios and the step
meas tran io_before find v(vddio) at=0.99u
meas tran tap_before find v(tap) at=0.99u
meas tran ov_tap_before find v(ov_tap) at=0.99u
meas tran io_after find v(vddio) at=3.1u
let tap_ratio = tap_before / io_before
let ov_tap_ratio = ov_tap_before / io_before
let step_mv = (io_before - io_after) * 1e3
echo "tap_ratio = $&tap_ratio"
echo "ov_tap_ratio = $&ov_tap_ratio"
echo "step_mv = $&step_mv"

* Find the largest distance of each tap from its share of the pin, 100 ns to 2 us after the step
let tap_error = abs(v(tap) - 27 / 132 * v(vddio))
let ov_tap_error = abs(v(ov_tap) - 23 / 132 * v(vddio))
let worst = -1
let ov_worst = -1
meas tran worst max tap_error from=1.1u to=3.0u
meas tran ov_worst max ov_tap_error from=1.1u to=3.0u
if worst > 0
  let tap_error_mv = worst * 1e3
  echo "tap_error_mv = $&tap_error_mv"
else
  echo "divider_step: no tap error measured"
end
if ov_worst > 0
  let ov_tap_error_mv = ov_worst * 1e3
  echo "ov_tap_error_mv = $&ov_tap_error_mv"
else
  echo "divider_step: no ov_tap error measured"
end
meas tran at_100ns find tap_error at=1.1u
meas tran at_1us find tap_error at=2u
meas tran ov_at_100ns find ov_tap_error at=1.1u
meas tran ov_at_1us find ov_tap_error at=2u
let error_100ns_mv = at_100ns * 1e3
let error_1us_mv = at_1us * 1e3
let ov_error_100ns_mv = ov_at_100ns * 1e3
let ov_error_1us_mv = ov_at_1us * 1e3
echo "error_100ns_mv = $&error_100ns_mv"
echo "error_1us_mv = $&error_1us_mv"
echo "ov_error_100ns_mv = $&ov_error_100ns_mv"
echo "ov_error_1us_mv = $&ov_error_1us_mv"

* Time each core's flip on the way up by its load nodes crossing
let t_flip = -1
let ov_t_flip = -1
meas tran t_flip when v(outa)=v(outb) cross=last from=4.2u
meas tran ov_t_flip when v(ov_outa)=v(ov_outb) cross=last from=4.2u
let flip_v = -1
let ov_flip_v = -1
if t_flip > 4.2u
  meas tran flip_v find v(vddio) at=$&t_flip
  echo "flip_v = $&flip_v"
end
if ov_t_flip > 4.2u
  meas tran ov_flip_v find v(vddio) at=$&ov_t_flip
  echo "ov_flip_v = $&ov_flip_v"
end

* Measure each kick as the largest move of the tap error from its level 0.3 us before the flip
* The ramp gives the compensated divider a steady error of its own, which this takes away.
let signed_error = v(tap) - 27 / 132 * v(vddio)
let ov_signed_error = v(ov_tap) - 23 / 132 * v(vddio)
if t_flip > 4.5u
  let kick_from = t_flip - 0.3u
  let kick_to = t_flip + 1u
  meas tran kick_base find signed_error at=$&kick_from
  let kick_move = abs(signed_error - kick_base)
  meas tran kick_peak max kick_move from=$&kick_from to=$&kick_to
  let kick_mv = kick_peak * 1e3
  echo "kick_mv = $&kick_mv"
else
  echo "divider_step: the brown-out core did not flip on the ramp, no kick measured"
end
if ov_t_flip > 4.5u
  let ov_kick_from = ov_t_flip - 0.3u
  let ov_kick_to = ov_t_flip + 1u
  meas tran ov_kick_base find ov_signed_error at=$&ov_kick_from
  let ov_kick_move = abs(ov_signed_error - ov_kick_base)
  meas tran ov_kick_peak max ov_kick_move from=$&ov_kick_from to=$&ov_kick_to
  let ov_kick_mv = ov_kick_peak * 1e3
  echo "ov_kick_mv = $&ov_kick_mv"
else
  echo "divider_step: the overvoltage core did not flip on the ramp, no kick measured"
end
.endc
.end
