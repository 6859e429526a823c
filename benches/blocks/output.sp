* SOPHY output stage block bench

.include ../../cells/sophy_output.spice
.option method=gear

* supply the cell through its own ammeter
Vdd vdd 0 {vdd}
Vmeas vdd vdd_cell 0

* stand in for the comparator load nodes
XMLA outa outa vdd vdd sg13_lv_pmos w=4u l=2u
XMLB outb outb vdd vdd sg13_lv_pmos w=4u l=2u
Cwire_outa outa 0 10f
Cwire_outb outb 0 10f

* switch the load currents, tap above the trip first
Ia outa 0 pwl(0 2u 2u 2u 2.01u 0.1u 4u 0.1u 4.01u 2u 8u 2u 8.01u 0.1u 10u 0.1u 10.01u 2u)
Ib outb 0 pwl(0 0.1u 2u 0.1u 2.01u 2u 4u 2u 4.01u 0.1u 8u 0.1u 8.01u 2u 10u 2u 10.01u 0.1u)

* drive en through 1 kOhm and enb from a kit inverter
Ven en_source 0 pwl(0 {vdd} 6u {vdd} 6.01u 0 11u 0 11.01u {vdd})
Ren en_source en 1k
XMBN enb en 0 0 sg13_lv_nmos w=1u l=0.13u
XMBP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

XOUT outa outb en enb bor_n vdd_cell 0 sophy_output
Cload bor_n 0 2p

.tran 1n 12u 0 2n

.control
set num_threads=1
save v(vdd) v(bor_n) v(xout.cmp) v(xout.mirn) vmeas#branch
run

let half = v(vdd)[0] / 2
echo "run: output stage simulated, judging bor_n at $&half V"

* time each flag edge from the midpoint of its current or en edge
let fall_delay = -1
let rise_delay = -1
let release_delay = -1
meas tran fall_delay trig at=2.005u targ v(bor_n) val=$&half td=2u fall=1
meas tran rise_delay trig at=4.005u targ v(bor_n) val=$&half td=4u rise=1
meas tran release_delay trig at=11.005u targ v(bor_n) val=$&half td=11u rise=1

* split the delays at the cmp crossing
let cmp_fall = -1
let cmp_rise = -1
meas tran cmp_fall trig at=2.005u targ v(xout.cmp) val=$&half td=2u fall=1
meas tran cmp_rise trig at=4.005u targ v(xout.cmp) val=$&half td=4u rise=1

* count flag edges, four expected
let above = v(bor_n) gt half
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let edges = mean(abs(steps)) * (points - 1)

* read settled currents and levels
meas tran idle_high avg vmeas#branch from=1.6u to=1.95u
meas tran idle_low avg vmeas#branch from=3.6u to=3.95u
meas tran idle_off avg vmeas#branch from=7.6u to=7.95u
meas tran released avg v(bor_n) from=1.6u to=1.95u
meas tran asserted avg v(bor_n) from=3.6u to=3.95u
meas tran cmp_high avg v(xout.cmp) from=1.6u to=1.95u
meas tran cmp_low avg v(xout.cmp) from=3.6u to=3.95u

* check the clamps while en is low, in both load states
meas tran off_flag max v(bor_n) from=6.2u to=11u
meas tran clamp_cmp max v(xout.cmp) from=6.2u to=11u
meas tran clamp_mirn max v(xout.mirn) from=6.2u to=11u

* report
if fall_delay > 0
  let fall_delay_ns = fall_delay * 1e9
  echo "fall_delay_ns = $&fall_delay_ns"
else
  echo "fall_delay_ns failed"
end
if rise_delay > 0
  let rise_delay_ns = rise_delay * 1e9
  echo "rise_delay_ns = $&rise_delay_ns"
else
  echo "rise_delay_ns failed"
end
if cmp_fall > 0 & fall_delay > 0
  let mirror_fall_ns = cmp_fall * 1e9
  let buffer_fall_ns = (fall_delay - cmp_fall) * 1e9
  echo "mirror_fall_ns = $&mirror_fall_ns"
  echo "buffer_fall_ns = $&buffer_fall_ns"
else
  echo "mirror_fall_ns failed"
end
if cmp_rise > 0 & rise_delay > 0
  let mirror_rise_ns = cmp_rise * 1e9
  let buffer_rise_ns = (rise_delay - cmp_rise) * 1e9
  echo "mirror_rise_ns = $&mirror_rise_ns"
  echo "buffer_rise_ns = $&buffer_rise_ns"
else
  echo "mirror_rise_ns failed"
end
if release_delay > 0
  let release_delay_ns = release_delay * 1e9
  echo "release_delay_ns = $&release_delay_ns"
else
  echo "release_delay_ns failed"
end
echo "flag_edges = $&edges"
let idle_ua_high = idle_high * 1e6
let idle_ua_low = idle_low * 1e6
let idle_ua_off = idle_off * 1e6
echo "idle_ua_high = $&idle_ua_high"
echo "idle_ua_low = $&idle_ua_low"
echo "idle_ua_off = $&idle_ua_off"
echo "released_flag_v = $&released"
echo "asserted_flag_v = $&asserted"
echo "cmp_high_v = $&cmp_high"
echo "cmp_low_v = $&cmp_low"
echo "off_flag_v = $&off_flag"
echo "clamp_cmp_v = $&clamp_cmp"
echo "clamp_mirn_v = $&clamp_mirn"
.endc
.end
