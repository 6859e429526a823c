* SOPHY bias and enable block bench
.include ../../cells/sophy_bias.spice
.include ../../cells/sophy_comparator.spice

* Integrate with gear
.option method=gear

* Supply the blocks
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Source the bias from a PMOS mirror with an ammeter
Iref pref 0 1u
XMPref pref pref vbench vbench sg13_lv_pmos w=4u l=2u
XMPout mirror pref vbench vbench sg13_lv_pmos w=4u l=2u
Vmeter mirror ibias 0

* Pulse the enable with 5 ns edges
Ven enable 0 pulse(0 {vdd} 5u 5n 5n 20u 60u)
Ren enable en 1k

* Enter window mode halfway through the enable pulse and hold it past en falling
Vov_en window 0 pwl(0 0 15u 0 15.005u {vdd})
Rov_en window ov_en 1k

* Reference and input
Vref vref 0 0.6
Rref vref inn 10k
Vin input 0 0.62
Rin input inp 265k
Cin inp 0 1.5p
Vov_in ov_input 0 0.575
Rov_in ov_input ov_tap 265k
Cov_in ov_tap 0 1.5p

* Load nbias, en and ov_on with both comparators
Xbias en ov_en ibias nbias enb ov_on ov_off vdd 0 sophy_bias
Xcmp inp inn nbias en outa outb vdd 0 sophy_comparator
Xov_cmp inn ov_tap nbias ov_on ov_outa ov_outb vdd 0 sophy_comparator

* Stand in for the hv gates on enb and the output stage clamp on ov_off
Cload_enb enb 0 100f
Cload_ov_off ov_off 0 20f

.save v(vdd) v(en) v(ov_en) v(ov_on) v(ov_off) v(enb) v(nbias) v(ibias) v(outa) v(outb) i(vdd) i(vmeter)

.control
set num_threads=1
echo "bias: enable pulse"
tran 1n 45u 0 20n
let tend = time[length(time) - 1]
if tend < 44.9u
  echo "bias: run stopped early, no figures"
  quit 1
end

* Check the enable inverter edges
let enb_share = v(enb) / v(vdd)
let enb_fall_end = -1
let enb_rise_end = -1
meas tran enb_fall_start when enb_share=0.9 fall=1
meas tran enb_fall_end when enb_share=0.1 fall=1
meas tran enb_rise_start when enb_share=0.1 rise=1
meas tran enb_rise_end when enb_share=0.9 rise=1
if enb_fall_end < 0
  echo "bias: enb never fell, no figures"
  quit 1
end
if enb_rise_end < 0
  echo "bias: enb never rose, no figures"
  quit 1
end
let enb_fall_ns = 1e9 * (enb_fall_end - enb_fall_start)
let enb_rise_ns = 1e9 * (enb_rise_end - enb_rise_start)

* Check the enabled bias and how fast nbias settles
meas tran nbias_on find v(nbias) at=24u
meas tran supply_on avg i(vdd) from=20u to=24u
meas tran mirror_on avg i(vmeter) from=20u to=24u
let settle = 0.95 * nbias_on
let nbias_ready = -1
meas tran nbias_ready when v(nbias)=$&settle rise=1
if nbias_ready < 0
  echo "bias: nbias never settled, no figures"
  quit 1
end
let bias_ready_ns = 1e9 * (nbias_ready - 5u)

* Check the clamps while disabled
meas tran nbias_off find v(nbias) at=44u
meas tran ibias_off find v(ibias) at=44u
meas tran outa_off find v(outa) at=44u
meas tran outb_off find v(outb) at=44u
meas tran supply_off avg i(vdd) from=40u to=44u
meas tran mirror_off avg i(vmeter) from=40u to=44u

* Check the window gates at the four input combinations
* At 4, 14, 24 and 34 us en and ov_en are low and low, high and low, high and high, low and high.
echo "bias: window gates at four input states"
let gate_errors = 0
let ov_on_want = vector(4) eq 2
let probe = 4u + 10u * vector(4)
let index = 0
while index < 4
  let at_time = probe[index]
  meas tran ov_on_level find v(ov_on) at=$&at_time
  meas tran ov_off_level find v(ov_off) at=$&at_time
  meas tran vdd_level find v(vdd) at=$&at_time
  let on_miss = abs(ov_on_level - ov_on_want[index] * vdd_level) gt 0.1
  let off_miss = abs(ov_off_level - (1 - ov_on_want[index]) * vdd_level) gt 0.1
  let gate_errors = gate_errors + on_miss + off_miss
  let index = index + 1
end

* Print the figures
let nbias_on_v = nbias_on
let supply_on_ua = -1e6 * supply_on
let mirror_on_ua = 1e6 * mirror_on
let nbias_off_mv = 1000 * nbias_off
let ibias_off_v = ibias_off
let out_off_v = outa_off
if outb_off < outa_off
  let out_off_v = outb_off
end
let pd_na = abs(1e9 * supply_off)
let mirror_off_na = abs(1e9 * mirror_off)
echo "enb_fall_ns = $&enb_fall_ns"
echo "enb_rise_ns = $&enb_rise_ns"
echo "nbias_on_v = $&nbias_on_v"
echo "bias_ready_ns = $&bias_ready_ns"
echo "supply_on_ua = $&supply_on_ua"
echo "mirror_on_ua = $&mirror_on_ua"
echo "nbias_off_mv = $&nbias_off_mv"
echo "ibias_off_v = $&ibias_off_v"
echo "out_off_v = $&out_off_v"
echo "pd_na = $&pd_na"
echo "mirror_off_na = $&mirror_off_na"
echo "gate_errors = $&gate_errors"
.endc

.end
