SOPHY level shifter top_off edges
.include ../cells/sophy.spice
.include harness.sp

* supplies, one shifter on 3.6 V and one on 1.8 V, each through 10 Ohm
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vhigh high_src 0 3.6
Rhigh high_src io_high 10
Vlow low_src 0 1.8
Rlow low_src io_low 10

* en through 1 kOhm with 5 ns edges, enb from the drawn bias
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd} 3u {vdd} 3.005u 0)
Ren en_src en 1k
xmirror mirror_out vdd_src bench_ibias
xbias en 0 mirror_out nbias enb ov_on ov_off vdd 0 sophy_bias

* other gates on en and enb in the monitor: core tail switch and clamps,
* output NAND, divider tap and top clamps, output clamps, and 150 um of route each
XLen_tail 0 en 0 0 sg13_hv_nmos w=4u l=0.45u
XLen_clampa vdd en vdd vdd sg13_lv_pmos w=0.3u l=1u
XLen_clampb vdd en vdd vdd sg13_lv_pmos w=0.3u l=1u
XLen_nand_n 0 en 0 0 sg13_lv_nmos w=1u l=0.13u
XLen_nand_p vdd en vdd vdd sg13_lv_pmos w=1u l=0.13u
Cwire_en en 0 15f
XLenb_tap 0 enb 0 0 sg13_hv_nmos w=0.5u l=4u
XLenb_top 0 enb 0 0 sg13_hv_nmos w=4u l=0.45u
XLenb_mirror 0 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u
XLenb_cmp 0 enb 0 0 sg13_lv_nmos w=0.15u l=0.13u
Cwire_enb enb 0 15f

* shifters, each top_off on the divider's top switch
* The switch drains into the string (44 units of about 37 kOhm) and the
* compensation capacitors seen from the top, about 0.5 pF.
xls_high en enb off_high io_high 0 sophy_level_shifter
Cwire_high off_high 0 3f ; about 30 um across the hv row
XMtop_high top_high off_high io_high io_high sg13_hv_pmos w=20u l=0.45u ng=2
Rstring_high top_high 0 1.63meg
Cstring_high top_high 0 0.5p

xls_low en enb off_low io_low 0 sophy_level_shifter
Cwire_low off_low 0 3f ; about 30 um across the hv row
XMtop_low top_low off_low io_low io_low sg13_hv_pmos w=20u l=0.45u ng=2
Rstring_low top_low 0 1.63meg
Cstring_low top_low 0 0.5p

.control
save v(vdd) v(en) v(off_high) v(off_low)
echo "shifter_edges: en rises at 1 us and falls at 3 us"
tran 0.1n 5u 0 1n
let tend = time[length(time) - 1]
if tend < 4.99u
  echo "shifter_edges: run stopped early, no figures"
  quit 1
end

* find the en edges at vdd/2
meas tran vdd_dc find v(vdd) at=0.5u
let half_vdd = vdd_dc / 2
let t_on = -1
let t_off = -1
meas tran t_on when v(en)=$&half_vdd rise=1
meas tran t_off when v(en)=$&half_vdd fall=1
if t_on < 0
  echo "shifter_edges: en never rose, no figures"
  quit 1
end
if t_off < 0
  echo "shifter_edges: en never fell, no figures"
  quit 1
end

* read the settled levels at the end of each half
meas tran high_low avg v(off_high) from=2.8u to=2.95u
meas tran high_high avg v(off_high) from=4.8u to=4.95u
meas tran low_low avg v(off_low) from=2.8u to=2.95u
meas tran low_high avg v(off_low) from=4.8u to=4.95u
echo "shifter_edges: top_off at 3.6 V reads $&high_low V enabled and $&high_high V disabled"
echo "shifter_edges: top_off at 1.8 V reads $&low_low V enabled and $&low_high V disabled"
let rail_miss = (high_low gt 0.1) + (low_low gt 0.1) + (high_high lt 3.5) + (low_high lt 1.7)
if rail_miss > 0
  echo "shifter_edges: top_off did not reach both rails, no figures"
  quit 1
end

* last time each copy lies more than 0.1 V from its final level
let on_half = (time gt t_on) * (time lt 2.95u)
let off_half = (time gt t_off) * (time lt 4.95u)
let fall_3v6 = vecmax(time * on_half * (abs(v(off_high) - high_low) gt 0.1)) - t_on
let rise_3v6 = vecmax(time * off_half * (abs(v(off_high) - high_high) gt 0.1)) - t_off
let fall_1v8 = vecmax(time * on_half * (abs(v(off_low) - low_low) gt 0.1)) - t_on
let rise_1v8 = vecmax(time * off_half * (abs(v(off_low) - low_high) gt 0.1)) - t_off
let fall_ns_3v6 = 1e9 * fall_3v6
let rise_ns_3v6 = 1e9 * rise_3v6
let fall_ns_1v8 = 1e9 * fall_1v8
let rise_ns_1v8 = 1e9 * rise_1v8
let settle_ns = fall_ns_3v6
if rise_ns_3v6 > settle_ns
  let settle_ns = rise_ns_3v6
end
if fall_ns_1v8 > settle_ns
  let settle_ns = fall_ns_1v8
end
if rise_ns_1v8 > settle_ns
  let settle_ns = rise_ns_1v8
end
echo "fall_ns_3v6 = $&fall_ns_3v6"
echo "rise_ns_3v6 = $&rise_ns_3v6"
echo "fall_ns_1v8 = $&fall_ns_1v8"
echo "rise_ns_1v8 = $&rise_ns_1v8"
echo "settle_ns = $&settle_ns"
.endc
.end
