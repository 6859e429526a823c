SOPHY divider and level shifter bench
.include ../../cells/sophy_divider.spice
.include ../../cells/sophy_level_shifter.spice

* Drive the supplies, VDDIO stepping down by 98 mV at 8 us
Vvdd vdd 0 {vdd}
Vio io_src 0 PWL(0 {vddio} 8u {vddio} 8.01u {vddio-0.098})
Rio io_src vddio 10
Vdiv vddio vddio_div 0

* Drive en through 1 kOhm with 5 ns edges, and enb from a kit lv inverter on vdd
Ven en_src 0 PWL(0 0 1u 0 1.005u {vdd} 16u {vdd} 16.005u 0)
Ren en_src en 1k
XMNinv enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMPinv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

* Load en, enb, top_off and both taps with the other blocks' gates and wiring
* Each tap also carries the shielded tracks of the drawn divider (60 fF at tap and 33 fF at
* ov_tap in its extraction), which the compensation is sized for.
Cen en 0 30f
Cenb enb 0 30f
Cwire_top_off top_off 0 3f
Cwire_tap tap 0 64f
Cwire_ov_tap ov_tap 0 37f

* Stand in for each comparator input gate, 24 fF plus a 6 fF gate-drain path that kicks 3 fC
* The brown-out core kicks the tap at 14 us and the overvoltage core kicks ov_tap at 15 us.
Cgate tap 0 24f
Ckick tap kick 6f
Vkick kick 0 PWL(0 0 14u 0 14.001u 0.5)
Cgate_ov ov_tap 0 24f
Ckick_ov ov_tap ov_kick 6f
Vkick_ov ov_kick 0 PWL(0 0 15u 0 15.001u 0.5)

xls en enb top_off vddio 0 sophy_level_shifter
xdiv vddio_div tap ov_tap top_off enb 0 sophy_divider

* Enable a second copy at the VDDIO that puts its tap at 0.6 V, for the clamp leakage
Vleak_io io_leak 0 {0.6*132/27}
Vleak_off off_leak 0 0
xleak io_leak tap_leak ov_tap_leak off_leak 0 0 sophy_divider

* Enable a third copy at VDDIO = 2.8 V, for the switch resistance
Vsw_io io_sw 0 2.8
Vsw_off off_sw 0 0
xsw io_sw tap_sw ov_tap_sw off_sw 0 0 sophy_divider

.option method=gear
.save v(vdd) v(vddio_div) v(tap) v(ov_tap) v(xdiv.top) v(en) v(enb) i(vdiv) v(tap_leak) v(tap_sw) v(xsw.top)
+ i(vsw_io)
.tran 2n 20u

.control
run

* Measure both ratios, switch and current before the step
meas tran io_dc find v(vddio_div) at=7.9u
meas tran tap_dc find v(tap) at=7.9u
meas tran ov_tap_dc find v(ov_tap) at=7.9u
meas tran top_dc find v(xdiv.top) at=7.9u
meas tran i_dc find i(vdiv) at=7.9u
let tap_ratio = tap_dc / io_dc
let ov_tap_ratio = ov_tap_dc / io_dc
let switch_ohm = (io_dc - top_dc) / i_dc
let string_ua = i_dc * 1e6
echo "tap_ratio = $&tap_ratio"
echo "ov_tap_ratio = $&ov_tap_ratio"
echo "switch_ohm = $&switch_ohm"
echo "string_ua = $&string_ua"

* Measure enable settling to 1 mV, overshoot, and clamp release ahead of the switch
let t_en = -1
let t_settle = -1
let ov_t_settle = -1
let t_release = -1
let t_close = -1
meas tran vdd_dc find v(vdd) at=0.5u
let half_vdd = vdd_dc / 2
let low_enb = 0.3 * vdd_dc
let low_top = 0.05 * io_dc
meas tran t_en when v(en)=$&half_vdd rise=1
let tap_error = abs(v(tap) - tap_dc)
let ov_tap_error = abs(v(ov_tap) - ov_tap_dc)
meas tran t_settle when tap_error=1m cross=last from=1u to=7.9u
meas tran ov_t_settle when ov_tap_error=1m cross=last from=1u to=7.9u
let enable_ns = (t_settle - t_en) * 1e9
let ov_enable_ns = (ov_t_settle - t_en) * 1e9
echo "enable_ns = $&enable_ns"
echo "ov_enable_ns = $&ov_enable_ns"
meas tran tap_peak max v(tap) from=1u to=2u
meas tran ov_tap_peak max v(ov_tap) from=1u to=2u
let enable_overshoot_mv = (tap_peak - tap_dc) * 1e3
let ov_enable_overshoot_mv = (ov_tap_peak - ov_tap_dc) * 1e3
echo "enable_overshoot_mv = $&enable_overshoot_mv"
echo "ov_enable_overshoot_mv = $&ov_enable_overshoot_mv"
meas tran t_release when v(enb)=$&low_enb fall=1
meas tran t_close when v(xdiv.top)=$&low_top rise=1
let release_lead_ns = (t_close - t_release) * 1e9
echo "release_lead_ns = $&release_lead_ns"

* Measure the 98 mV step against each settled tap
meas tran tap_final find v(tap) at=13.9u
meas tran tap_100ns find v(tap) at=8.11u
meas tran tap_1us find v(tap) at=9.01u
meas tran ov_tap_final find v(ov_tap) at=13.9u
meas tran ov_tap_100ns find v(ov_tap) at=8.11u
meas tran ov_tap_1us find v(ov_tap) at=9.01u
let tap_step_mv = (tap_dc - tap_final) * 1e3
let step_error_100ns_mv = (tap_100ns - tap_final) * 1e3
let step_error_1us_mv = (tap_1us - tap_final) * 1e3
let ov_tap_step_mv = (ov_tap_dc - ov_tap_final) * 1e3
let ov_step_error_100ns_mv = (ov_tap_100ns - ov_tap_final) * 1e3
let ov_step_error_1us_mv = (ov_tap_1us - ov_tap_final) * 1e3
echo "tap_step_mv = $&tap_step_mv"
echo "step_error_100ns_mv = $&step_error_100ns_mv"
echo "step_error_1us_mv = $&step_error_1us_mv"
echo "ov_tap_step_mv = $&ov_tap_step_mv"
echo "ov_step_error_100ns_mv = $&ov_step_error_100ns_mv"
echo "ov_step_error_1us_mv = $&ov_step_error_1us_mv"

* Measure each 3 fC kick against its tap just before it
meas tran kick_peak max v(tap) from=14u to=15u
let kick_mv = (kick_peak - tap_final) * 1e3
echo "kick_mv = $&kick_mv"
meas tran ov_kick_base find v(ov_tap) at=14.99u
meas tran ov_kick_peak max v(ov_tap) from=15u to=15.99u
let ov_kick_mv = (ov_kick_peak - ov_kick_base) * 1e3
echo "ov_kick_mv = $&ov_kick_mv"

* Check both clamped taps 4 us after disable
meas tran tap_off find v(tap) at=20u
meas tran ov_tap_off find v(ov_tap) at=20u
let tap_off_mv = tap_off * 1e3
let ov_tap_off_mv = ov_tap_off * 1e3
echo "tap_off_mv = $&tap_off_mv"
echo "ov_tap_off_mv = $&ov_tap_off_mv"

* Read the clamp drain current in the leakage copy
op
let clamp_leak_na = @n.xleak.xmc.nsg13_hv_nmos[ide] * 1e9
let leak_tap_v = v(tap_leak)
echo "leak_tap_v = $&leak_tap_v"
echo "clamp_leak_na = $&clamp_leak_na"

* Compare the switch at 2.8 V with the upper arm, top to tap
let switch_ohm_2v8 = (2.8 - v(xsw.top)) / (-i(vsw_io))
let arm_ohm_2v8 = (v(xsw.top) - v(tap_sw)) / (-i(vsw_io))
let switch_arm_ppm = switch_ohm_2v8 / arm_ohm_2v8 * 1e6
echo "switch_ohm_2v8 = $&switch_ohm_2v8"
echo "switch_arm_ppm = $&switch_arm_ppm"
.endc
.end
