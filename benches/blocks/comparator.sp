* SOPHY comparator and bias block bench
.include ../../cells/sophy_bias.spice
.include ../../cells/sophy_comparator.spice

* Integrate with gear
* The trapezoidal rule stops with a timestep too small at a rising decision at fast_hot.
.option method=gear

* Supply the blocks
* The bench mirror and the stand-in loads run from their own source, so that supply_ua
* counts the blocks alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Source the bias from a PMOS mirror
Iref pref 0 1u
XMPref pref pref vbench vbench sg13_lv_pmos w=4u l=2u
XMPout ibias pref vbench vbench sg13_lv_pmos w=4u l=2u

* Hold enable high and set the reference
Ven enable 0 {vdd}
Ren enable en 1k
Vref vref 0 0.6
Rref vref inn 10k

* Drive the tap through a compensated divider
* Rtop and Rbottom give the tap's 265 kOhm, and the capacitors put 1.5 pF on it in the
* divider's 9/44 ratio, so that a step arrives at once. Vtap is given in tap volts.
Vtap drive 0 pwl(0 0.62 20u 0.62 40u 0.612 380u 0.578 820u 0.622)
Eio vio 0 drive 0 {44/9}
Rtop vio inp 1.295meg
Ctop vio inp 0.307p
Rbottom inp 0 333k
Cbottom inp 0 1.193p

* Place the blocks under test
Xbias en 0 ibias nbias enb ov_on ov_off vdd 0 sophy_bias
Xcmp inp inn nbias en outa outb vdd 0 sophy_comparator

* Load with the output stage gates and wire
XMloada 0 outa vbench vbench sg13_lv_pmos w=1u l=2u
XMloadb 0 outb vbench vbench sg13_lv_pmos w=1u l=2u
Cload_outa outa 0 3f
Cload_outb outb 0 3f
Cload_enb enb 0 100f

.save v(drive) v(inp) v(outa) v(outb) v(xcmp.tail) i(vdd)

.control
set num_threads=1

* Ramp slowly through both trips
echo "comparator: slow ramp"
tran 0.1u 820u 0 0.5u
let tend = time[length(time) - 1]
if tend < 819u
  echo "comparator: ramp run stopped early, no trip figures"
  quit 1
end

* Find the decision edges
let decision = v(outa) - v(outb)
let inpdrive = v(inp) - v(drive)
let tfall = -1
let trise = -1
let extra = -1
meas tran tfall when decision=0 cross=1
meas tran trise when decision=0 cross=2
meas tran extra when decision=0 cross=3

* Check the states and one edge a crossing
meas tran decision_top find decision at=15u
meas tran decision_bottom find decision at=380u
if decision_top > -0.1
  echo "comparator: outa is not low above the trip, no trip figures"
  quit 1
end
if decision_bottom < 0.1
  echo "comparator: outa is not high below the trip, no trip figures"
  quit 1
end
if trise < 0
  echo "comparator: fewer than two decision edges, no trip figures"
  quit 1
end
if extra > 0
  echo "comparator: more than one decision edge per crossing, no trip figures"
  quit 1
end
if tfall > trise
  echo "comparator: decision edges out of order, no trip figures"
  quit 1
end

* Read the trips 1 us before each edge, away from the kickback
meas tran supply avg i(vdd) from=10u to=20u
let tbefore_fall = tfall - 1u
let tbefore_rise = trise - 1u
meas tran vfall find v(inp) at=$&tbefore_fall
meas tran vrise find v(inp) at=$&tbefore_rise
meas tran tailvds find v(xcmp.tail) at=$&tfall
let kickabs = abs(inpdrive)
meas tran kick max kickabs from=30u to=820u

* Print the trip figures
let fall_mv = 1000 * vfall
let rise_mv = 1000 * vrise
let width_mv = rise_mv - fall_mv
let midpoint_mv = (fall_mv + rise_mv) / 2
let supply_ua = -1e6 * supply
let kick_mv = 1000 * kick
echo "fall_mv = $&fall_mv"
echo "rise_mv = $&rise_mv"
echo "width_mv = $&width_mv"
echo "midpoint_mv = $&midpoint_mv"
echo "tail_vds_v = $&tailvds"
echo "supply_ua = $&supply_ua"
echo "kick_mv = $&kick_mv"

* Step from 10 mV above the falling trip to 20 mV below it
* The state is set from above the rising trip first, because the start lies inside the band.
echo "comparator: step"
let vabove = vfall + 0.01
let vbelow = vfall - 0.02
alter @vtap[pwl] = [ 0 0.62 10u 0.62 20u $&vabove 30u $&vabove 30.01u $&vbelow 33u $&vbelow ]
tran 1n 33u 0 10n
let tend = time[length(time) - 1]
if tend < 32.9u
  echo "comparator: step run stopped early, no delay figure"
  quit 1
end

* Time the decision from the middle of the step edge
let decision = v(outa) - v(outb)
let tpass = -1
meas tran tpass when decision=0 cross=1
meas tran decision_before find decision at=29.9u
meas tran decision_after find decision at=33u
if decision_before > -0.1
  echo "comparator: outa is not low before the step, no delay figure"
  quit 1
end
if decision_after < 0.1
  echo "comparator: outa is not high after the step, no delay figure"
  quit 1
end
if tpass < 0
  echo "comparator: no decision after the step, no delay figure"
  quit 1
end
if tpass < 30u
  echo "comparator: decision before the step, no delay figure"
  quit 1
end
let core_delay_ns = 1e9 * (tpass - 30.005u)
echo "core_delay_ns = $&core_delay_ns"
.endc

.end
